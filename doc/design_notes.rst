Design notes
============

Each note is a failure met while building the pixel, with its cause and the fix. Figures are
from ``signoff sim`` runs at the corner named, on the schematic unless a note says extracted.


Signal chain
------------

FD collapsed through TX
   With the photodiode node held at 1.0 V, and later at 1.4 V, TX conducted from FD into the
   photodiode while tx was high and FD fell by up to 1 V in a dark frame. The bench model
   now holds the pinned photodiode at 1.6 V, above the TX channel with its gate at vdd, as an
   empty pinned diode is. A photodiode model that sources current is not a pinned diode.

Cell switch injection
   The first cell switch (W=2, L=1) had 17 fF of gate against the 20 fF cell, and its turn-off
   took the cell 0.4 V below gnd. It is now W=0.42, L=0.5, which injects 1.2 fC and adds about
   4 % of gain, as the gain allocation expects.

Amplifier gain of 4.5
   The varactor alone boosted g from 0.84 V to 2.04 V, above vdd. In depletion the varactor
   keeps only its overlap and depletion capacitance (about 12 fF), so G is set by adding a
   24 fF MIM capacitor on g. G is 2.10 at tt, 2.00 at ss and 2.20 at ff (``amp``).

Boost read while the sample switch conducted
   ``benches/amp.sp`` and ``benches/amp_block.sp`` took their input step from g at 89.9 ns,
   while the sample switch still conducts, so the amp rows counted the switch's
   signal-dependent injection as it opens (a gain of 1.12 to 1.15) as boost. Both now take the
   gain from g held at 94.5 ns, after sample and inv have opened, to g depleted, and the
   pixel cell's transfer deck reads the same at 44.5 and 49.5 ns of its frames, with the
   cell's 4.5 fF of wiring on g, as row amp_gain of ``signoff/pixel.toml``. The model takes
   the injection as a stage of its own (sample_gain). On the design of 47124b4 the rows read
   2.050, 1.977 and 2.109 (``amp``, tt, ss, ff), 1.990, 1.901 and 2.089 on the pixel cell,
   and 1.961 at ss on passive_amp's block.

   The capacitance on g that depletion leaves (the 36 fF MIM, the write follower's gate, the
   sample switch's junction and the wiring) was too large against the varactor's swing. The
   varactor is now W=7.7 as two fingers of 3.85, which puts about 170 fF on g at ss while it
   samples, so the sample switch is W=3.5. The larger boost would take FD-to-memory gain at
   sf, 1.89 V, 0 C with the passives low past its 1.9 margin, so the X divider grows from 21
   to 29 fF and the front gain falls from 0.756 to 0.707 (tt).

   The larger boost also lifts the boosted dark level. With the varactor at W=7.4 and vpre
   unchanged, ``make crossings`` on 4b3f2e0 found the cell switch's overdrive at fs, 1.71 V,
   0 C at 68.8 mV against its 100 mV (159.5 mV on bc9b8ad). A stored step is always 0.4 V,
   so the stored dark level alone sets both that overdrive and the lowest light level
   (memory_headroom at ss). XRL, vpre's level shift in column_bias, now gives the varactor a
   dark overdrive of 0.345 V in place of 0.40 V (171 to 148 um, vpre 1.548 V at tt on the
   extracted block), which brings the stored levels back down. At 0.37 V (159 um) the
   overdrive at fs, 1.71 V, 0 C was 93.5 mV, at 0.35 V with the varactor at W=7.4 it was
   120.5 mV but the boost on the pixel cell was 2.012 at ss, and the design below keeps both
   inside their rows. The benches that hold vpre as a source (the pixel cell's transfer
   deck, pixel_core's and cds_stage's) now hold 1.547 V.

   Each figure below is from ``signoff sim`` or ``signoff run`` of one bench or configuration
   on the drawn blocks, the crossings from ``signoff sim crossings/crossings.toml store``.

   .. list-table::
      :header-rows: 1
      :widths: 40 30 30

      * - Row
        - 47124b4
        - varactor W=7.7, dark overdrive 0.345 V
      * - amp_gain on the pixel cell, tt, ss, ff
        - 1.990, 1.901, 2.089
        - 2.146, 2.041, 2.264
      * - amp_gain (``amp``), tt, ss, ff
        - 2.050, 1.977, 2.109
        - 2.208, 2.143, 2.257
      * - fd_gain on the pixel cell, tt, ss, ff
        - 1.667, 1.592, 1.743
        - 1.698, 1.612, 1.778
      * - fd_gain at sf, 1.89 V, 0 C, passives low
        - 1.849
        - 1.873
      * - cell_overdrive at fs, 1.71 V, 0 C
        - not run
        - 105.8 mV
      * - cell_overdrive_low_supply (ff, 1.71 V)
        - 193.1 mV (``benches/store.py --dark`` run by hand on that commit's extracted netlists)
        - 214.1 mV
      * - memory_headroom at ss
        - 236.1 mV
        - 240.4 mV
      * - noise at FD, tt
        - 630.2 uV
        - 632.1 uV

   The boost on the pixel cell at ss and the cell switch's overdrive at fs, 1.71 V, 0 C are
   the two figures that bound G and the dark overdrive together, with 2 % and 6 % of margin.
   A write follower of W=12 in place of 16, to lower the cell levels instead, took
   FD-to-memory gain at sf, 1.89 V, 0 C to 1.91 and the overdrive at ff and 1.71 V to
   102.9 mV with the varactor at W=7.4 and vpre unchanged (variant run on a copy of the
   extracted netlists), so it was not kept.

Memory node near gnd
   The first write follower (W=4, L=0.3, body at gnd) dropped 0.85 V at 20 uA and left the
   dark level at 0.55 V and the light level under 0.15 V. At W=8, L=0.15 it sits near weak
   inversion with Vgs 0.69 V, and the dark level is 0.72 V at tt.

Frame 0 out by 12 mV
   The followers' sinks turned on with frame 0, and SF1 was still slewing after FD reset
   ended, so its gate capacitance pulled FD down in that frame alone. The sequencer now opens
   a burst with a 50 ns warm-up (bias on, FD held in reset) and a flush frame that runs the
   whole frame sequence but writes no cell. Frame 0 then starts from the state of every later
   frame, and its offset against frames 1 to 15 is under 0.01 mV at tt.

Gain that depended on frame time
   Calibration frames run four times slower gave a 2 % smaller step than frames at 20 Mfps,
   which left 9 mV of step error at tt. The reset and TX feedthrough put FD up to 0.2 V above
   vdd, where the minimum-length reset pfet conducts 70 pA to 0.7 nA back into vdd, so FD
   drifted for as long as the frame lasted. A 9 fF MIM capacitor on FD keeps the feedthrough
   under 80 mV. At ff and 70 C the L=0.15 reset pfet still leaked 0.4 nA with FD 40 mV over vdd
   and left 8.7 mV of step error. At L=0.35 it leaks 2 pA there, although its larger channel
   charge lifts FD a little further. The step error is now under 1 mV at tt, ss and ff.

Sample switch cut off at ss
   With its body at gnd, the nfet sample switch had no overdrive at the dark level at ss (g
   near 0.9 V with the gate at 1.71 V). g came up short of the follower by 22 mV, the sampled
   step was 125 mV where 148 mV was driven, and each frame's dark level depended on the frames
   before it: frame 0 of a dark burst at ss sat 27 mV above the rest and the step error was
   35 mV. The switch now sits in its own p-well tied to the follower output, which removes its
   body effect, and it is L=1.5, where the threshold at ss is 0.63 V against 0.81 V at L=0.15.
   The store bench prints the switch's overdrive at the end of a dark sample, which is 167 mV at
   ss (row sample_overdrive, at least 150 mV). At its larger gate the switch injects more charge
   as it opens, so the MIM capacitor on g went from 23 fF to 26 fF to hold G.

Calibration curvature
   The first calibration scaled the photo-charge linearly from one pair of slow frames at a
   fixed charge. Where that charge gave a step far from 0.4 V (0.32 V at ss, 0.49 V at ff), the
   chain's curvature left 6 to 10 mV of step error. The store bench now repeats the pair at the
   corrected charge and scales from that step.

Memory headroom at ss
   At ss the boosted dark level was 1.34 V and the write follower, with its body at gnd,
   dropped 0.8 V, so the light level was 128 mV and the write sink sat in triode (own row
   memory_headroom, at least 200 mV). The write follower is now in its own p-well with its
   body on its source, which lifts both levels by about 0.15 V and brings its gain to 1.0. The
   extra gain is taken out in front of the amplifier by a 34 fF MIM on X. The light level is
   225 mV at ss on the schematic.

Floating diffusion and conversion gain
--------------------------------------

FD carried a 9 fF MIM capacitor, which set the conversion gain at 13.6 uV/e- and the noise at
41 e-. The capacitor was there because the reset pfet's channel charge and its overlap kick,
with TX's feedthrough, left a bare FD about 0.2 V above vdd, where the reset pfet leaks back
into vdd (see "Gain that depended on frame time"). The capacitor is gone, and the kick is taken
back where it arises.

Reset dummy
   A pfet dummy (W=0.42, L=0.15, the smallest the kit allows) sits on FD with source and drain
   both on FD and its gate on fd_rst, the inverse of fd_rst_n, made by a minimum inverter in the
   pixel. When the reset opens, the inverter's delay turns the dummy on just after, and its
   channel forms from FD and takes the reset's charge back. Its channel is about half of the
   reset pfet's, and its two overlaps match the reset's one at twice the width. The inverter
   keeps the dummy's edge tied to the reset's without a new sequencer line, so every pixel of a
   column gets the same edge order.

   A small bench of pixel_core alone (tt, schematic, vbs at its burst level, SF1 loaded by the
   coupling capacitor) gave:

   .. list-table::
      :header-rows: 1

      * - FD
        - Dark level after reset
        - FD capacitance
        - Conversion gain
      * - 9 fF MIM (landed design)
        - under vdd + 80 mV
        - 11.8 fF
        - 13.6 uV/e-
      * - bare, no dummy
        - vdd + 240 mV
        - 2.7 fF
        - 59.7 uV/e-
      * - dummy W=0.42 L=0.15
        - vdd - 16 mV
        - 3.8 fF
        - 42.2 uV/e-

   The dummy's inverted channel, its overlaps and its two junctions cost 1.1 fF, which is the
   price of the fix. A reset level below vdd was the other way out. It needs a reference that
   tracks the kick at every corner, where the dummy tracks it by construction, so it was not
   built. FD's dark level stays 0.2 V above the photodiode model's pinning level (1.6 V) at
   tt and 0.1 V at ss with 1.71 V.

   SF1's gain matters to the figure. Its gate-source capacitance (about 9 fF at W=5, L=0.5) is
   bootstrapped by the gain of 0.99 at 25 uA. A first run of the small bench with vbs at
   0.62 V left SF1 at 1.5 uA, its gain at 0.78, and FD at 6.3 fF (25.5 uV/e-).

Lag from SF1's late rise
   With FD at 3.8 fF, SF1 still rising after the 2.5 ns reset lifts the floating FD through
   its gate-source capacitance, and the lift depends on the level of the frame before. The
   50 fF filter on SF1's output slowed SF1 enough that the lag row failed at ss. Store at ss,
   schematic pixel_core, and the model's noise at tt:

   .. list-table::
      :header-rows: 1

      * - Filter on SF1's output
        - Lag at ss
        - Step error at ss
        - Noise at tt
      * - 50 fF
        - 1.11 mV
        - 2.83 mV
        - 560 uV (landed design, FD with its MIM)
      * - 25 fF
        - 0.62 mV
        - 2.11 mV
        - 566.7 uV
      * - 12 fF (kept until SF1 went to L=0.15)
        - 0.24 mV (0.30 mV at sf, 1.71 V, 0 C)
        - 2.65 mV
        - 573.6 uV
      * - none
        - -0.22 mV (0.28 mV at sf, 1.71 V, 0 C)
        - 2.35 mV
        - 583.2 uV

   A 5 ns reset also cut the lag (X's lag in the small bench from 0.58 to 0.25 mV), but it
   takes 2.5 ns from reset tracking or moves the sequencer's frame, so it was not built.

Step error at ss
   Without FD's capacitor, every cell's step at ss reads 2.6 mV above 0.4 V (1.46 mV before):
   the burst's step at 20 Mfps sits 0.65 % above the step of the slow calibration frames at the
   same charge. The error depends on the calibration's frame length: with calibration frames
   at twice the frame length instead of four times it reads 2.30 mV, so something in the chain
   settles over tens to hundreds of ns. Leakage onto FD is not it: FD held at 1.7, 1.6 and
   1.5 V with the reset open drifts 0.34 mV/us at ss at every level, which is 0.03 mV over a
   calibration frame. The cause was not found. The figure is inside the row's 4 mV, and the
   store bench keeps its four-times calibration frames.


Full-well sweep without a binding row
   The first run of ``sweeps/full_well.toml`` measured the full well at every corner but
   ended ``SIGNOFF FAIL``, because a configuration of kind models with no binding row is not
   a sign-off. It now holds the full well to at least the charge of the 0.4 V step (row
   full_well_over_step, 1.11 to 1.31), which the store row needs, and states the full well
   beside it.


Readout
-------

Readout rebuilt
   With the bus reset to vdd the nfet cell switch cut off before the charge was shared, so
   every reading held that switch's threshold and the column still moved at the signal
   sample. The bus is now reset to gnd by an nfet, sharing completes (the bus ends within
   0.001 mV of the cell), and a pfet read follower in its own n-well lifts the bus onto the
   column. The column is sampled three times a cell and decoded as S - A - (1 - k)(R - A),
   which takes out both the bus reset charge and the follower's Vsg.

Column too slow with a long read follower
   A W=9, L=0.5 pfet follower at 10 uA left 3.9 mV of movement in the last 10 ns before the
   signal sample. Its gate and well capacitance bootstrap the floating bus, so the column has
   to travel further than the bus (near 1.4 times at tt) and slews on the column source's
   current. The column source now gives 20 uA and the follower is W=12, L=0.15, whose lower
   Vsg (0.75 V at tt) also lowers the column. The remaining movement is 0.07 to 0.19 mV.

Start-up stretched by the column source filter
   The column source gate is filtered, because the decode cancels only what changes slower
   than about 1 MHz and the diode's noise reached the column up to 24 MHz. With 0.5 MOhm and
   2 pF the column current took 10.6 us to come within 5 % after a 10 ns supply ramp at ss.
   At 0.2 MOhm it takes 6.0 us.

Lag and crosstalk
-----------------

Sample on g short after a full-scale frame
   A dark frame after a full-scale frame was stored 1.4 mV lower than after a dark frame
   (tt). g rose to its new level through the W=1, L=1.5 sample switch with a 3 ns time
   constant and came up 0.55 mV short at the end of the window, which the boost doubled. The
   switch went to W=2 (it is W=3.5 since g carries about 170 fF).

vbn kicked by the follower swings
   After that fix 1 mV was left. The large swings of a full-scale frame couple into vbn
   through the overlap capacitance of the unit sinks, and vbn recovers over about 100 ns. It
   sat 0.8 mV high in the next frame, which raised every sink's current and lowered the CDS
   follower's output by 0.34 mV. vbn now carries 4 pF, and the lag is 0.1 mV on the schematic.

Neighbouring cells coupled on the drawn bank
   On the first drawn memory bank each cell coupled 0.105 fF to its neighbours, 0.5 % of the
   cell. A full-scale frame written beside a held dark cell moved it by 2 mV, which the lag
   row read as 2.0 mV and the step error as 2.2 mV. A wider gap alone only took the coupling
   to 0.084 fF. A gnd strip on met1, met2 and met4 in every gap between the plates takes it
   to 0.0095 fF.

Steps at 20 Mfps above the slow frames
   The steps of a 20 Mfps burst came out 1.2 to 1.6 mV above the 0.4 V that the slow
   calibration frames set, alike in every cell. The stored levels were read at 818 ns, when
   the bus still held frame 15's level: 698 mV after the dark burst and 303 mV after the light
   one (tt). The bus couples into every held cell through its off switch by about 0.2 % of its
   level, and the calibration never saw this, because it reads both of its cells at one bus
   level. The readout resets the bus to gnd before a cell shares, and the charge on a held
   cell does not depend on where the bus went meanwhile. The store and model benches now
   raise bus_rst at 820 ns as the sequencer does and read the cells at 835 ns. The step error
   at tt fell from 1.65 to 0.91 mV (``store``, tt), and store still prints the figure with the
   bus held (``step_error_bus_held_mv``) and both bus levels.

Dark level rising over the burst
   In a dark burst the stored level rose by 1.3 mV from frame 0 to frame 14 at tt. As
   bias_en rises at the warm-up, the in-pixel sink units leave triode and give up channel
   charge onto their bias line. That kicked vbn up by 5 mV, and vbn relaxed through its diode
   over about 200 ns, so the sinks weakened through the burst and the follower outputs crept
   up. With SF1's and the CDS follower's sinks moved onto vbs, which is filtered at 2 us, the
   same kick (7 mV at ss) relaxed through the whole burst instead. A 16 fF MIM from the
   inverted bias_en (node run in column_bias) onto vbs now takes the charge back as bias_en
   rises. vpre's recovery from the same warm-up was the last part (see vpre filters held
   until start-up). Over frames 1 to 14 the dark level now moves by 0.16 mV at tt, 0.09 mV
   at ss and 0.33 mV at ff (``store``, printed as ``dark_rise_mv``). Two offsets are left and
   printed: frame 0 sits 0.6 mV above frames 1 to 14 at tt and 1.0 mV at ff
   (``dark_frame0_mv``), while vbn is still about 0.3 mV above its settled level, and cell 15
   sits about 0.3 mV below them (``dark_frame15_mv``), because no later cell is written
   beside it (neighbouring cells couple by about 0.06 %). The light levels carry the same
   offsets, so the steps do not.

Layout
------

Bus coupled into every cell
   The first drawn memory bank read 10.3 mV of droop at ff. The cause was 0.28 fF from the bus
   to every cell node, where each switch's drain and source left on the same side of the
   plate, not leakage. They now leave on opposite sides.

MIM top plates counted twice
   Magic counts met4 over capm as wiring capacitance to the bottom plate, on top of the MIM
   device. Covering a top plate with met4 put 1.5 fF too much on g. Each top plate is
   contacted by a short via3 row at one edge.

Write follower too far from its tap
   At W=16 in one finger the write follower's far end was more than 15 um from its p-well
   tap (Magic, LU.2.1). It is drawn as two fingers of 8 with a tap along the whole finger,
   and the read follower as two fingers of 6.

Clamp too far from its well tap
   With the CDS follower at W=10 its gate rose by 4 um, and the clamp pfet above it ended up
   more than 15 um from the well tap at the corner of the deep n-well ring (Magic, LU.3). A
   second tap at the top of the ring's left side, tied to the first on met1, holds it.

Planted cell fault that LVS stopped
   Drawing memory cell 8 smaller in the layout alone made the extraction refuse the netlist
   (LVS mismatch), so model_gain could not run under the fault. The planted slip now sizes
   the cell in the schematic and the layout alike, as a designer's wrong value would.

Planted start-up fault that the drawing hid
   no_startup removes XS1 from column_bias's schematic and, once the block was drawn, from its
   layout script too. The first ``.ci/run`` with column_bias drawn (clean clone of bdd307b)
   ended SIGNOFF FAIL on ascura's faults check: in the fault's copy the GDS was not rebuilt,
   so the startup bench simulated the old drawing with XS1 and bias_startup passed. The fault
   now rebuilds the GDS (``build = "make gds"``), as cell_size does, and bias_startup reads
   30 us at every corner under it.

Stretch row in the pending list
   noise_stretch (573.5 uV against 450 uV, a stretch row that gates nothing) was put in
   ``signoff/pending`` as unmet. ``.ci/run`` on a clean clone of 5d1caa7 with shared/ beside
   it then ended SIGNOFF FAIL on ascura: signoff refuses a pending row under which nothing
   fails, and a stretch row never fails. The row is back out of the list; signoff prints it
   as missed in every run, and the README's table states it as a stretch not met.

FD's capacitance on the drawn core
   The drawn pixel_core adds 1.26 fF of wiring to FD (``signoff extract``): 0.56 fF to out,
   which SF1 bootstraps, 0.29 fF to vdd, 0.19 fF to gnd, 0.11 fF to fd_rst and the rest to
   fd_rst_n, pd and tx. FD is one short met1 strap lying over SF1's p-well, so most of its
   wiring lands on out. The reset pfet shares its FD diffusion with the dummy and its vdd
   diffusion with the inverter's pfet. On the block alone (``signoff/pixel_core.toml``) the
   conversion gain is 37.4, 36.5 and 38.1 uV/e- at tt, ss and ff, against 47.0 uV/e- for
   the same bench on the schematic at tt.

Dummy junction counted twice
   With the dummy's source and drain both on FD, Magic gives the dummy's source the whole
   FD p+ area (0.315 um2) while the reset keeps its own share, so 0.164 um2 of junction is
   counted twice. On a copy of the tt deck that is 0.26 fF at FD: without it the block's
   conversion gain is 39.8 uV/e- against 37.4. The error lowers the figure, so the row is
   judged on the worse side and the extraction is used as it is.

column_bias floorplan
   The first drawn column_bias was 135.9 x 212.4 um (28,864 um2). Its area was set by its
   wiring: every row gave each of its nets a full-width met2 track, a band of 33 met3 lines
   ran up the left side, and only the upper rows had MIMs over them. Its met3 lines were also
   packed into slots by the script, where the house rule is hand-placed wires. The block is
   now drawn in three bands with each net's lanes over the devices it joins, the long-channel
   devices stood on end, the p-well pockets inside a band and the gate switches beside their
   pfets, all from explicit tables (SPINE, TRACKS, STRAPS). It is 117.8 x 107.8 um (12,706
   um2), set by the four MIM rows and the met3 lines. vbn's MIMs lie over the vbs legs and
   resistors, vbs's over the vbn legs, the column source and the vpre buffer, vpre's and vbp's
   over the gate switches, the pockets and XVR, and gf's over the beta multiplier and the
   column source's nfets. Swapping the lower two rows would put gf's over its filter, but XCK
   then lands over XVR and run's wiring to b rises to 1.07 fF.

Wide devices against their fingers
   The crossings on the first compact column_bias (``make crossings`` on commit b3859aa)
   missed sample_overdrive at fs, 1.71 V, 0 C by 1.7 mV (148.3 against 150 mV). vpre settled
   at 1.6057 V on the extracted block and 1.5933 V on its schematic at tt. The schematic
   named XR1, XPO, XPF, XVR, XPS and the other wide devices as one device each, where the
   drawing has fingers of 8 to 12 um that fall in another model bin. With only XR1, XPO, XPF
   and XVR written as fingers the schematic put vpre at 1.6432 V, so every wide device counts.
   With each wide device written as its drawn fingers (W of one finger, m of them) the
   schematic gives 1.606 V, as the extraction does.
   The level shift XRL is then shortened from 177 to 171 um, which brings vpre back to
   1.5939 V and the varactor's dark overdrive back to 0.40 V. device_names counts m in a
   device's width, so the benches still find the fingers.

Untrimmed bias on the drawn block
   With column_bias drawn and extracted, the untrimmed error from target went from 1.7, 9.1
   and 14.5 % (tt, ss, ff, schematic, ``.ci/run`` on d928b84) to 4.9, 13.1 and 9.9 %, and the
   untrimmed spread over 10 samples from 1.9 to 4.0 % (``.ci/run`` on 15d28e9). The base legs
   became 18 units of 8 um, every wide device's fingers take their own mismatch draw, and the
   trim code at tt moved from 8 to 9. Trimmed, the worst error is 2.7 % at the corners and
   3.1 % over mismatch, against 10 %. The cause of the doubled spread has not been traced.

Bias lines drifting over the burst
   With column_bias first extracted, the stored dark level rose 1.28 mV over frames 1 to 14
   at tt against 0.25 mV with every block from its schematic. In the dark burst vbs climbed
   3 mV, vbsr jumped 10 mV at the burst's start and pb moved 2 mV, where the schematic held
   them within 0.3 mV. The run strap lay beside the vbs strap (9.4 fF, on top of XCK's 16 fF),
   and bias_en and run also coupled 10 to 12 fF into gl3, n1 and trim3. Adding 9.4 fF from run
   to vbs to the schematic alone moved the rise only from 0.20 to 0.33 mV, and shielding the
   strap alone left 1.91 mV, so the other couplings carried most of it. In the present
   floorplan run's wiring to vbs is 0.52 fF and the rise is 0.59 mV at tt. The own row
   dark_rise (at most 1 mV) now guards it at every corner.

column_bias layout rules met
   - Contact rows off the 5 nm grid: XPS as 8 fingers of 7.375 um and XVR at 16.665 um put
     licons off grid. XPS is drawn as 5 fingers of 11.8 um, and XVR as four fingers of
     16.67 and two of 16.66, which add up to exactly W=100 so that the device matching of the
     benches still finds it.
   - The n-well of a row of W=0.42 pfets was lower than its 1 um taps (diff/tap.10, nwell.1).
   - XPO, the L=16 stacks and the trim rows had diffusion more than 15 um from a tap (LU.2,
     LU.3), fixed with taps between finger groups and an n-tap strip on li beside the trim
     rows' gate pads.
   - A gnd met3 sheet covering XCO's vdd plate shorted vdd to gnd in LVS.
   - dl rising 1.1 V after the start-up hold releases coupled 6.5 fF into gf and moved vpre
     3.3 mV, so vpre_settle first read 1000 us at every corner. gf and pbo now have lines and
     straps with static neighbours (0.08 fF from dl).
   - XR1 at 12 um fingers moved sr and vpre by 9 mV at tt, since its fingers leave the model
     bin of the 10 um ones. It is back at 10 um fingers.
   - The base legs XLB and XSLB (W=155, past the pfet's widest bin) are 18 units of 8 um
     each in the schematic and the drawing. The trim code at tt moved from 8 to 9.
   - In the banded floorplan, taps cut to their stretch's height no longer reached their
     lanes, so LVS found XPR's and XPF's wells floating. The taps are joined to their lanes on
     met1.
   - The gnd met3 sheet of the MIMs sat 0.36 um from gf's line (m3.3cd), and a net with a
     single via got a zero-length met3 line under the minimum area. The gnd line moved, and
     every line is at least 0.6 um long.
   - Lanes of different nets met where the lane order changed, and resistor end lanes crossed
     the trim legs' lanes. The layout script now asserts that no two met2 lanes of different
     nets meet, and the resistor bank is lifted by a fixed 5.5 um.

g and sf lines across the pixel cell
   In the first floorplan of the pixel cell passive_amp sat right of cds_stage and g ran
   57 um on met4 across cds_stage. g carried 16.4 fF of wiring (2.1 fF to dep_n and 1.7 fF
   to inv) and the FD-to-memory gain on the extracted pixel fell to 1.563 at tt. The amplifier
   now sits under cds_stage and g is one met3 column (8.6 fF), which gives 1.708. sf leaves
   pixel_core on its own met3 column into the coupling capacitor's bottom plate.

Inter-block wiring in the pixel cell
   The same transfer deck gives an FD-to-memory gain of 1.695 on the extracted pixel cell and
   1.784 on the four leaf extractions at tt (the latter run by hand with ngspice, outside
   signoff). The cell adds 4.5 fF on g (9.0 against 4.5 fF) and 11 fF on sf (21.5 against
   10.4 fF), which the leaf extractions of the pixel benches do not see. Scaling the terms
   that the model refers from the cell (mem, mem_sf, mem_rst, bias, column_sf, share_switch
   and bus_live, 313 uV together at tt) by that 5 % gives about 582 uV of noise at FD against
   572.6 uV, by arithmetic and not by a run.

Stubs next to FD and the bias lines
   pixel_core's bias_en and vbs stubs first crossed SF1's p-well and put 0.2 fF on FD. vbs
   now enters below the p-well and bias_en above it on met4. Parallel bias_en stubs gave
   4.3 fF to vbs and 2.7 fF to vbn; moved 1.5 to 2 um away they give 1.05 and 0.89 fF. Where
   pixel_core's bias_en riser crossed the vbs stub, LVS found the two shorted, and the stubs
   swapped order.

Spacing to a MIM
   sf's met3 column first ran 0.51 um from passive_amp's capm, where the kit asks 1.34 um
   from capm to met3 of another net (capm.11). The amplifier moved 0.9 um left.

Pin shapes in the obstructions
   The LEF writer cut the pin shapes out of the obstructions on the first metal only,
   because a loop reassigned the list it was cutting from. A test of the LEF now fails on
   that code.

Noise
-----

The noise model
   ``ascura/model.py`` holds one function a term of equations (8) to (10) of the reference,
   with the X divider in the gains. ``benches/model.py`` takes every parameter from block
   runs at its own corner through the extracted blocks: the .noise decks of
   ``benches/noise`` (device names are found in the extracted netlist by their labelled
   nets), operating points for gm and the switch resistances, capacitance probes on X, g,
   the cell and the bus, the amplifier bench with cell 0 written as in a burst, and a graded
   16-frame burst of the whole pixel for the transistors' stored-frame gain. The follower
   terms are taken from .noise, because the equations with gamma 2/3 give about half of it
   (the CDS follower 111 against 237 uV at FD); both are printed. Figures below are from the
   ``model`` bench at tt in ``make signoff`` on commit 54bda3a.

   .. list-table::
      :header-rows: 1
      :widths: 14 40 10 12 12

      * - Term
        - What it is
        - At node (uV)
        - Gain to FD
        - At FD (uV)
      * - cds_rst
        - clamp kT/C on X (122 fF), equation (9)
        - 184 (X)
        - 0.817
        - 225
      * - cds_samp
        - sample switch's part of kT/C on g (94.5 fF), equation (9)
        - 187 (g)
        - 0.809
        - 231
      * - pix_sf
        - SF1 and its sink at clamp release and sample, .noise
        - 242 (g)
        - 0.809
        - 299
      * - cds_sf
        - CDS follower and its sink, .noise
        - 192 (g)
        - 0.809
        - 237
      * - mem
        - cell and bus switches' part of kT/C on the cell, equation (8)
        - 427 (cell)
        - 1.779
        - 240
      * - mem_sf
        - write follower and its sink, .noise
        - 133 (cell)
        - 1.779
        - 75
      * - mem_rst
        - bus reset kT/C left by the decode, equation (8)
        - 66 (cell)
        - 1.779
        - 37
      * - bias
        - vpre and vbn together, .noise
        - 420 (cell)
        - 1.779
        - 236
      * - column_sf
        - read follower and column source after the decode, .noise
        - 361 (cell)
        - 1.779
        - 203
      * - share_switch
        - cell switch while it shares, after the decode, .noise
        - 110 (cell)
        - 1.779
        - 62
      * - bus_live
        - bus reset switch during sample A, .noise
        - 39 (cell)
        - 1.779
        - 22
      * - Total
        - root sum of squares, 1 kHz to 10 GHz
        -
        -
        - 644

   The three kT/C terms come to 402 uV. They are set by the specification's capacitors
   (100 fF coupling, 75 fF sampling, 20 fF cells) and by the FD-to-memory gain, which is
   1.89 at ff against its limit of 2.0. The rest must fit in 445 uV and is 504 uV.

   The read terms were referred to the cell through the capacitance probes' share ratio
   (0.397) times a read gain that divided the column's change by a 10 mV step on the deck's
   hold source. Switch leakage moved the bus by only 8.4 mV of it, so the read gain came out
   0.75 where it is 0.89, and the read terms were reported about 12 % high. The share ratio
   was not the cause. The burst's mean share ratio (about 0.45) is no better a figure, since
   it is a mean of large-signal ratios that holds the cell switch's injection. The model now
   reads back its own graded burst with the burst bench's three samples and decode, and
   refers the read terms through the least-squares slope of read-back on stored level (see
   Read gain of the model).

Noise over the row (three attempts)
   The model first gave 726 uV for the design of commit 00074ae. Each attempt below was run
   with ``signoff sim`` at the corners named.

   - Followers at 25 uA. SF1 (W=5) and the CDS follower (W=10) got five 5 uA sink units
     each, and the X divider fell from 34 to 13 fF, so the front gain rose from 0.72 to 0.83
     and every term after X falls by that ratio. 726 to 636 uV at tt, and burst power 147 to
     187 uW. Kept, with the divider at 16 fF (644 uV), so that FD-to-memory gain keeps 5 % of
     margin at ff (1.93 at 13 fF, 1.89 at 16 fF).
   - SF1 output filter. 420 fF of MIM on SF1's output took pix_sf from 303 to 190 uV and the
     total to 591 uV, but store at ff gave a 13.3 mV step error and 10 mV of lag. SF1's output
     still rises for several ns after the 2.5 ns FD reset, and through SF1's gate capacitance
     it lifts the floating FD by an amount that depends on the previous frame (45 mV after a
     full-scale frame). A longer reset would cut the 15 ns of reset tracking. Not kept.
   - Quieter reference core. The beta multiplier's nfets at W=32 instead of 8 halve the 1/f
     noise that the vpre replica turns into vpre noise. The bias term fell from 242 to 198 uV
     and the total to 599 uV, but the bias current's temperature coefficient moved, and the
     trimmed error over 0 to 70 C reached 27 % at tt. Not kept.
   - A sample switch of W=1.5 band-limits the CDS follower on g (233 to 215 uV) but left
     1.08 mV of lag at ss. Not kept.

   - SF1 output filter with an early FD reset. With FD reset from 42.5 ns of each frame, once
     the sample has closed, SF1's output settles with FD held, and the lag at ff fell from
     10 to 0.81 mV with the 420 fF filter. The total was 602 uV, but SF1 with its filter
     still settles slowly through its own gate capacitance during the transfer: the step
     error was 4.9 mV at ss (limit 4), and the chain's gain moved away from the model's
     (4.6 % at tt). Not kept.
   - Two smaller tries at tt moved the total little: the clamp at L=0.2 (slower release,
     634 uV) and the CDS follower at W=20 with its replica at the same current density, for
     half its 1/f noise (639 uV, as SF1's term on g grew). Not kept.

   More follower current is the remaining lever, and the burst power row leaves 13 uW for it.
   The noise row stays in ``signoff/pending`` with 644 uV.

CDS follower sink
   The plan asked for sinks under 0.3 of the followers' gm. The shared 5 uA units gave 0.39
   (CDS follower) and 0.5 (SF1), and a weaker sink needs its own bias line, so the units first
   stayed shared. The noise closure moved them onto vbs (see Sinks on their own line).

vpre over its budget (three attempts)
   - A 4 MOhm and 2 pF filter on the replica took vpre from 416 to 224 uV at vpre. 172 uV of
     it lies below the 20 kHz corner and comes from the reference core (XM1 alone 137 uV).
   - Pseudo-resistors (back-to-back diode-connected pfets) on the replica and on the gate of
     the buffer's current source took vpre to 51 uV. After power-up they left vpre 0.47 V low
     one second later, because a pseudo-resistor only conducts in subthreshold near its
     equilibrium, and column_bias has no signal to short them at power-up. Not kept.
   - Ordinary 4 MOhm filters on both and 2 pF on vpre gave 207 uV. Not kept, because the gain
     over the first filter was small for 3 pF more.

   The noise closure took up the pseudo-resistors again, with their shorts held until the
   reference has started (see vpre filters held until start-up).

Other noise attempts
   - 100 fF on SF1's output and on fo took those terms from 235 to 198 uV and from 226 to
     202 uV at g. The CDS follower's noise runs from 1/f up to 100 MHz, so the filter caught
     little of it. Not kept.
   - A 0.2 MOhm resistor in series with the trim legs' gates made vbn worse (251 against
     226 uV), because its own noise reached vbn through the legs' gm. Not kept.
   - The column source gate filter and the smaller bus capacitor (share ratio 0.34 to 0.46)
     took the read path from 435 to about 200 uV at FD, and the 4 pF on vbn took vbn from 270
     to 219 uV at vbn. Both are kept.

Noise closure
   The closure moved several terms at once, each first in the model's term table and then in
   the circuit. Every total below is the ``model`` bench at tt on the extracted core
   (``signoff sim signoff/ascura.toml model --corner tt``), on the commit named or on the
   working tree of the step.

   .. list-table::
      :header-rows: 1
      :widths: 20 16 16 48

      * - Term (uV at FD)
        - Before (50faaa4)
        - After (47f5606)
        - What moved it
      * - cds_rst, cds_samp, mem
        - 225, 231, 240
        - 225, 230, 240
        - fixed by the specification's capacitors
      * - pix_sf
        - 299
        - 242
        - about 50 fF on SF1's output, sinks at 0.27 of SF1's gm
      * - cds_sf
        - 237
        - 224
        - CDS follower's sink at 0.21 of its gm, on vbs
      * - mem_sf, mem_rst
        - 75, 37
        - 75, 2
        - the decode weight k now matches the read-back's share ratio
      * - bias (vpre, vbn, vbs together)
        - 236
        - 99
        - vpre filtered by pseudo-resistors (59 alone), vbn through the write sinks alone
          (36), vbs filtered at 80 kHz (63)
      * - column_sf, share_switch, bus_live
        - 203, 62, 22
        - 160, 54, 16
        - bus MIM removed (k 0.426 by read-back), read terms referred through the read-back
          slope
      * - Total
        - 644
        - 560
        -

   The steps, in the order they were merged: the read path 644 to 632, the sinks on vbs 632
   to 618, the SF1 filter 618 to 595, and the vpre filters 595 to 560. The three kT/C terms
   make 402 uV of it. The 450 uV stretch row is therefore not out of reach by arithmetic,
   but it leaves about 200 uV for every other term together, against about 390 uV at the
   end of the closure.

   Band limits tried and not kept (schematic runs, so each compares with the schematic total
   of 625 uV at tt; lag and step at ss, or ss and ff where named):

   - Sample switch at W=1: 605 uV, lag 4.7 mV at ss. At W=0.5: 589 uV, lag 36 mV and step
     error 18 mV at ss. At the end of a dark sample at ss the switch has only 180 mV of
     overdrive, so its resistance there is several times that at tt and g no longer comes up
     from a full-scale frame in the window. Bringing g near its expected level before the
     sample would take the previous frame out of it, but it needs another control line or a
     longer sample window from the sequencer, and it was not built.
   - SF1's output filter at 100 fF: 600 uV, lag 0.71 mV at ss and 0.29 mV at ff. At 200 fF:
     593 uV, lag 3.1 mV at ss and 1.5 mV at ff, because SF1 still rises after the 2.5 ns FD
     reset and lifts the floating FD by an amount that depends on the previous frame. At
     50 fF the lag was 0.20 mV at ss and 0.17 mV at ff with step errors of 1.2 and 0.9 mV,
     and 50 fF was kept then.
   - The clamp wider (W=1 and W=2): 642 and 656 uV. The clamp low-passes SF1's noise onto X
     until it opens, so a wider clamp lets more of it through. At L=0.2: 586 against
     587 uV with the SF1 filter in, too little to pay for its slower settling.
   - Averaging A, R and S over the settled tail of their windows was estimated from the read
     deck's spectra and not built: about 13 uV off the total.

SF1's noise with FD floating (three attempts)
   The SF1 deck drove FD from an ideal source, so SF1's gate sat at AC ground at both samples.
   In the burst FD floats from the reset's opening to the sample's release, and SF1's gate
   follows out through Cgs, which multiplies SF1's and its sink's noise by (Cgs + CFD) / CFD.
   At W=5, L=0.5 SF1 had 11.9 fF of Cgs (op point) and FD moved 0.78 of out at 10 MHz, a
   factor of 4.6. With FD held through a noiseless 1 GOhm in every deck that holds pixel_core,
   the model bench at tt gave pix_sf 699 against 210 uV at g and a total of 1024 uV (26.3 e-)
   on the landed design. In a copy of the SF1 deck with the kit's flicker coefficients set to
   zero, SF1 and its sink gave 590 uV at g against 682 uV with them, so both the thermal and
   the 1/f noise count.

   The attempts below ran ``benches/model.py`` at tt and ``benches/store.py`` at ss and ff on
   the extracted netlists of the landed design with the changed devices edited into copies,
   and schematics to match in a copy of the project. The last line is the drawn design, from
   ``signoff sim signoff/ascura.toml model --corner tt`` and ``store`` at tt, ss and ff.

   .. list-table::
      :header-rows: 1
      :widths: 40 12 12 12 12

      * - Design
        - pix_sf at g (uV)
        - Noise at FD (uV)
        - Lag at ss (mV)
        - Step error at ss (mV)
      * - landed (SF1 L=0.5, 12 fF filter)
        - 699
        - 1024
        - 0.58
        - 2.34
      * - 1: SF1 at L=0.15 (Cgs 2.4 fF, factor 2.3)
        - 356
        - 710
        - 0.28
        - 2.05
      * - 2: and its filter at 100 fF, 184 fF
        - 316, 294
        - 675, 658
        - 0.20, 0.12
        - 2.54, 3.16
      * - 3: and the varactor at W=6 with a 36 fF MIM, g from 99 to 145 fF at the same gain,
          sample switch W=3 (100 fF, 184 fF filter)
        - 314, 293
        - 649, 631
        - 0.30, 0.19
        - 2.53, 2.66
      * - 3 with the sample switch at W=2 and W=2.5 (184 fF filter)
        - 285, 289
        - 625, 629
        - 1.94, 0.67
        - 6.12, 4.08
      * - drawn: attempt 3 with 184 fF, varactor as two fingers of 3
        - 289
        - 630
        - 0.21
        - 2.76

   The drawn design keeps every other row at tt, ss and ff. The noise row stays unmet at
   630 uV (16.4 e- at 38.5 uV/e-) and is listed in ``signoff/pending``. Of it the kT/C terms
   (cds_rst 238, cds_samp 192 and mem 243 uV) make 388 uV, which leaves 458 uV for the rest,
   and pix_sf alone is 382 uV at FD. SF1 wider or longer adds FD capacitance faster than it
   cuts 1/f noise: in the SF1 deck W=8 gave 2 % less noise on g than W=5 but 5.2 against
   4.3 fF on FD, which would put the conversion gain near 31 uV/e-. Seven sink units (35 uA)
   moved SF1's noise on g by 2 %, and a larger filter takes the step error at ss towards its
   4 mV. The
   larger g capacitance leaves cds_sf near where it was, because the W=3 switch that its
   settling needs lets more of the follower's band through.

FD-to-memory gain at ff and 0 C
   A check outside this project, of the design before the closure, put FD-to-memory gain at 1.92 at ff,
   1.89 V and 0 C, which no bench ran. The crossing ff_cold_high_supply now runs store there.
   It gave 1.80 on commit 4667dfc, before the closure's circuit changes, and 1.81 on fed28ac
   (``make crossings``), inside the 1.9 of its margin row, so the X divider kept its 16 fF
   then. The next note grows it.
   The cause of the higher outside figure was not found, since that run is not part of this
   project.

FD-to-memory gain at the cold, high-supply crossings
   Checks outside this project put FD-to-memory gain at 1.948 at sf, 1.89 V and 0 C and at 1.922 at ff,
   1.89 V and 0 C, both with the resistors and capacitors low. With typical passives the
   crossing ff_cold_high_supply had given 1.81, and the gain's spread over mismatch (sigma
   0.0105 at tt) takes 1.948 to about 1.98. The crossings sf_cold_high_supply_passives_low
   and ff_cold_high_supply_passives_low now run store with both FD-to-memory gain rows, and
   store gave 1.949 and 1.924 there. The low capacitors cause it. The amplifier's boost
   gain is 2.09 at sf and 2.08 at ff with them low, against 1.97 with them typical, because
   its MIM on g is smaller, while the front gain stays at 0.92.

   We lowered the front gain rather than G, which has its own row (at least 2.0). The X
   divider XCx went from 2.75 to 3.04 um square (17.2 to 20.8 fF with the kit's typical MIM
   terms), which takes FD-to-memory gain down by about 2.8 % at every corner. By the
   measured slope 3.02 um would give about 1.899 at sf, which leaves nothing for the smaller
   SF1 output capacitor that pixel_core is taking, so 3.04 um was kept (3.66 um since the larger boost). The larger plate fits
   in the old outline of cds_stage (995 um2), and its configuration still ends
   ``SIGNOFF PASS``. The table gives store's figures on 8e8054f and on this change, each
   from ``signoff sim`` of one corner (``signoff/ascura.toml`` for tt, ss and ff, ``--samples
   0``, and ``crossings/crossings.toml`` for the crossings). fd_gain is the highest frame,
   and each cell reads before, then after.

   .. list-table::
      :header-rows: 1
      :widths: 28 14 14 14 15 15

      * - Corner
        - fd_gain
        - step_error_mv
        - lag_mv
        - sample_overdrive_mv
        - light_level_mv
      * - tt
        - 1.819, 1.769
        - 0.349, 0.306
        - 0.870, 0.903
        - 326.2, 326.3
        - 311.3, 311.2
      * - ss
        - 1.735, 1.687
        - 2.828, 2.740
        - 1.112, 1.101
        - 177.9, 177.9
        - 236.4, 236.3
      * - ff
        - 1.894, 1.842
        - 0.764, 0.731
        - 0.523, 0.546
        - 508.1, 508.2
        - 367.8, 367.6
      * - ff_cold_high_supply
        - 1.814, 1.764
        - 0.881, 0.849
        - 0.556, 0.581
        - 411.1, 411.2
        - 296.1, 296.0
      * - sf_cold_high_supply_passives_low
        - 1.949, 1.895
        - 0.957, 0.968
        - 0.492, 0.518
        - 426.4, 426.5
        - 332.2, 332.0
      * - ff_cold_high_supply_passives_low
        - 1.924, 1.871
        - 1.186, 1.170
        - 0.308, 0.324
        - 391.6, 391.7
        - 375.9, 375.7

   The larger divider adds about 0.03 mV of lag at tt, ff and the crossings. These runs still
   had SF1's 50 fF output filter of 8e8054f, with which the lag at ss was 1.11 mV, over its
   row; the 12 fF filter kept since brings it to 0.24 mV (see "Lag from SF1's late rise").
   Over 6 mismatch samples at tt the
   mean of the 16 frames' gains is 1.768 with sigma 0.0080, so mean plus three sigma is 1.792
   (own row fd_gain_mismatch, at most 1.9, from ``signoff sim signoff/ascura.toml store
   --corner tt``). The noise at FD was not
   rerun. The lower gain is expected to add about 3 uV to it. The crossings now also state
   dark_rise, the rise of the dark level over frames 1 to 14, wherever store runs. It was
   0.18, 0.12 and 0.07 mV after the change at the three cold, high-supply crossings (sf with
   the passives low, ff with them low, ff with them typical). The new crossing ss at 1.71 V
   and 70 C with the passives high runs the block benches, and it was not run here, nor was
   store at sf_cold and fs_cold.

Dark level over mismatch
   In the 6 mismatch samples at tt, dark_rise reads 1.6 to 2.3 mV against 0.20 mV without
   mismatch. The stored dark levels of those samples do not rise over the burst: each cell
   sits up to about 1.2 mV from its neighbours in no order, because every cell switch
   injects its own charge. That is a fixed pattern of the cells, which the step (light
   against dark in the same cell) and a camera's dark frame take out. dark_rise is therefore
   stated at the corners and crossings only, where it measures the rise over the burst.

Sinks on their own line
   SF1's and the CDS follower's sinks are five units each (W=1 L=2), every unit degenerated
   by a W=0.42 L=2 nfet held in triode by vdd (about 20 kOhm, 0.1 V). The sink's gm is 0.27 of
   SF1's and 0.21 of the CDS follower's. At the old vbn the degenerated units would carry
   about half their current, so they have their own line vbs, made by a copy of the trim
   legs into one replica unit under a fifth of the pixel's bias_en switch, with its own 4 pF
   and a 0.5 MOhm filter (vbs alone 104 to 58 uV at FD). The replica matches an in-pixel unit
   within 1.3 % at every corner, dark and light (own row sink_match). The write sinks stay on
   vbn, which now reaches the cell through them alone. The line costs 9 uW, and the column
   source's diode branch idles while bias_en is high, with vbp held on its capacitors, which
   saves 18 uW. The branch's cascodes first shared vcasc, and their channel charge kicked it
   120 mV as the branch stopped, which moved vbn by 5.5 mV for 200 ns. They have their own
   gate line now (0.6 mV on vbn). col_en cannot idle the branch, because it is low from
   power-up and vbp would start the first readout from vdd.

vpre filters held until start-up
   The replica's 4 MOhm resistor is replaced by a pseudo-resistor (W=0.42 L=16 nfet at zero
   Vds) whose gate sits one diode drop above g from a 1.4 nA copy of the reference, about
   1.3 GOhm at tt on the 2 pF, and XPO's gate is filtered from pb in the same way onto 0.5 pF.
   A switch shorts each pseudo-resistor until the start-up hold opens it: the start-up sense
   holds a 0.24 pF capacitor at gnd while the reference is off, about 5 nA then charges it,
   and an inverter opens the shorts 23 to 45 us after the reference has started. Neither
   bias_en nor the sequencer's reset takes part. The switch, the pseudo-resistor and its
   bias diode share a p-well tied to the filtered side's source node, so no junction on the
   filtered node leaks to a supply. vpre is 50 uV at vpre at tt (10 uV below 20 kHz, against
   172), settles within 1 mV 7 to 9 us after the supply ramp, and its settled level is within
   0.02 mV of its level with the filters shorted (own rows vpre_settle and vpre_leak).

   - A 2 pF capacitor on XPO's gate took start-up from 6.0 to 7.9 us at ss, because pb
     charges it through the short. It is 0.5 pF.
   - Even with both filters ideal, the buffer's own noise was about 65 uV on 1 pF, so vpre
     carries 2 pF.
   - nfets and pfets at W=0.42 and L=20 have no valid model at ss, so the nA bias sources are
     four L=16 devices in series.
   - The extra 1 pF slowed vpre's recovery from the followers' turn-on at the warm-up, which
     dips vpre by 44 mV through the clamped X, and the dark level moved 0.6 mV over the
     burst. The buffer now runs at 1.5 times the current in 1.5 times the width (XPF W=30,
     XPO W=300), so its Vsg still matches the replica's, and the move is 0.16 mV at tt.

Model bench
   - The .noise decks name devices, and extraction renumbers them. The bench finds each
     schematic device in the extracted netlist by model, size and labelled nets, with the
     drain and source in either order and a wide device matched by its fingers.
   - The bus capacitance was first probed at 10 MHz (share ratio 0.392) and is probed at
     100 kHz now, where the column follows the bus as it does while a cell shares.

Read gain of the model
   The read deck's gain is now taken over the bus's own change, 0.891 at tt. The model's graded
   burst runs on through the readout, and ``measure.read_slope`` fits the decoded read-back
   against the stored cell levels. At tt the slope is 0.379 with an offset of 43 mV, which is
   the cell switch's injection. A mean of ratios would fold that offset into the gain. The
   slope gives a share ratio of 0.426 against 0.448 from the probes, once the bus MIM is gone.

Write gain of the model overwritten
   The model's stored gain is meant to take the write stage's gain from the stages deck,
   which opens the cell switch as in the burst, so that the switch's injection is in both
   figures that model_gain compares. The write noise deck prints a small-signal gain under
   the same name, with the switch closed, and it overwrote the first (0.957 against 1.002 at
   tt). The model now keeps that one as write_ac_gain. At tt, on the design with pixel_core
   drawn, gain_error_pct went from 2.6 to 2.0 % (the model's stored gain now sits above the
   transistors') and the noise at FD from 571.4 to 572.7 uV. Between those two runs the
   larger X divider was merged too, which took the front gain from 0.811 to 0.789.


Column bias
-----------

vbn and the column sink slow to turn on
   column_bias first gated vbn and the column sink at their gates. vbn carries 1 pF and took
   0.4 us to settle after bias_en at ss, so frame 0 of a burst at ss and ff was written with
   the sinks half on. The column sink gate took 0.16 us after col_en, so the first two cells of
   a readout decoded wrong. vbn is now never switched (each in-pixel sink has its own bias_en
   switch in its drain), and the column sink is switched in its drain.

Reference and trim
   The column_bias first cut met these on the way:

   - Long, narrow pfets needed 1.2 V of Vsg and did not fit at 1.71 V. The mirrors use wide
     L=1 pfets at about 0.02 uA/um.
   - A plain beta multiplier on res_high_po drifted 0.22 %/K. A Vgs/R current is added, and the
     two resistors are set for a flat current from 0 to 70 C.
   - The current moved 4.9 % from 1.71 to 1.89 V through drain effects. Cascodes on the
     multiplier and its copy bring it to 1.5 %.
   - The cascode bias left the diode's bottom device in triode, so the pixel's unit sink got
     6.4 uA where the column got 4.9 uA. An L=16 bias diode puts both at 0.26 to 0.33 V.
   - A 6 um trim leg falls in another pfet model bin than the 8 um legs, and the steps came out
     20 % off. Every leg is now made of identical 8 um units.
   - About 70 % of each vpre dip coupled onto the vpre follower's own gate. An RC filter on
     that gate holds it.
   - L=4 core devices stretched start-up to 9 us at ss; the core is back at L=2. The start-up
     sense node rose to 0.4 V at ff and 70 C, and a stronger pull-down holds it under 20 mV.
     Sensing the wrong node left the reference off, which the start-up bench caught.

Sequencer
---------

Icarus and Yosys
   Icarus rejected the named struct pattern for the idle levels and crashed on a variable bit
   select of a struct member, and Yosys's own parser rejected ``return`` in a function. The
   RTL uses an ordered concatenation, a shifted one-hot constant and assignment to the
   function name.

Slow co-simulation
   The first run of the sequencer drive took 2.5 minutes. A 1 ns maximum step and a digital
   clock source in place of an analog pulse through a bridge bring a burst with readout to
   about 2 minutes with the whole pixel.

start from off the macro
   start was sampled by the burst logic directly and had to meet setup and hold at the
   rising edge. It now passes two registers first, so a trigger can arrive at any time and
   the burst begins 15 to 20 ns after it. The testbench raises start at six phases of the
   clock, on both edges among them, and the burst bench allows for the two registers.

Routed sequencer
   - With the flow's adder map, the half adders sat in the decode paths and the first run
     missed setup at the slow corner by 0.24 ns. The counters are now left to ABC.
   - Left to itself, the flow's port buffering chose a delay cell, which added 0.5 ns to
     every output at the slow corner. The ports are buffered with buf_4.
   - An output delay of 1.0 ns on both edges could not be met, because clock to output alone
     is about 1.2 ns at the slow corner for the set-type output registers. 0.5 ns is used,
     so an output settles within 2.0 ns and 0.5 ns of each step is left for its line buffer.


CI time
-------

``.ci/run`` prints CI's CPU time at its end, the user plus system time of every child from
bash's ``times``, in CPU-minutes, beside the wall time. It prints them on a failed run too,
and the exit status is kept.

Where the time goes
   We timed one run each of the three longest benches at tt on commit 8e8054f
   (``signoff sim signoff/ascura.toml BENCH --corner tt --samples 0 -j 1``, store with
   ``--at vdd=1.8``), with user plus system time from ``/usr/bin/time``. Repeated runs on the
   shared machine spread by up to 30 %, so every before and after below was run side by side.
   The decks were then rerun alone with ngspice from their run folders.

   .. list-table::
      :header-rows: 1
      :widths: 12 12 76

      * - Bench
        - CPU (s)
        - Where it goes
      * - store
        - 130
        - five transients of the whole pixel (guess pair 23 s, slow pair 22 s, dark, light and
          lag bursts 28, 31 and 29 s), trim search 2.8 s, wrdata 0.1 s each
      * - model
        - 123
        - chain 133 s alone, of which the readout is about half (11,000 time points in the
          dark burst, 31,400 in the graded burst with its readout), vbn noise deck 16.6 s,
          stages 8.8 s, the other five noise decks 0.9 to 2.4 s each, trim search 2.8 s
      * - burst
        - 116
        - one co-simulated transient through the readout (32,500 time points)

   Every transient runs at the 0.1 ns step that ``tran 0.1n`` sets as its largest, and 79 %
   of the store's time points sit at that limit, so the cost follows the simulated time.

Trim search
   The search that store, burst and model start with ran an ``alterparam`` and a ``reset``
   for each of the 16 codes, and each reset expands the kit's models again. The trim levels
   are now altered on their sources, with one reset for each supply and temperature. The
   supply and temperature read-back is unchanged. Every current of the search and of the
   trim bench's six conditions came out identical at tt and ss (16 and 96 operating points).

   .. list-table::
      :header-rows: 1
      :widths: 40 20 20

      * - Run
        - Before (s)
        - After (s)
      * - search deck alone, tt
        - 2.81
        - 0.93
      * - trim bench deck alone, tt
        - 11.0
        - 2.4
      * - ``trim`` bench, tt
        - 12.0
        - 3.8

Calibration pairs
   Store calibrates with a pair of frames (dark into cell 0, light into cell 1) at the first
   guess and the same pair again at the corrected charge, both 4 times slower than the burst.
   The first pair only sets the charge of the second, so it now runs 2 times slower, which
   halves its length. The slow pair, which the step error is measured against, is unchanged.

   .. list-table::
      :header-rows: 1
      :widths: 22 13 13 13 13

      * - Figure
        - tt before
        - tt after
        - ss before
        - ss after
      * - CPU (s)
        - 129.8
        - 112.4
        - 130.8
        - 113.6
      * - step_error_mv
        - 0.3486
        - 0.3448
        - 2.828
        - 2.809
      * - lag_mv
        - 0.8696
        - 0.8696
        - 1.112
        - 1.112
      * - fd_gain
        - 1.818 to 1.819
        - 1.818 to 1.819
        - 1.733 to 1.735
        - 1.733 to 1.735

   The calibrated charge moved by 0.004 % at ss. Two shorter calibrations were tried and
   not kept, because they move the step error, which compares the burst with the slow pair:

   - Both pairs 2 times slower took store at tt from 146 to 130 s, and its step error from
     0.349 to 0.175 mV.
   - The first pair at 20 Mfps took store at tt from 146 to 123 s and moved the step error
     by 0.005 mV there, but by 0.108 mV at ss (2.828 to 2.720 mV), where the charge moved by
     0.026 %.

   The lag burst still runs in every mismatch sample, and row lag_mismatch reads it (6
   samples at tt, at most 1 mV). signoff runs one set of samples for store_step_mismatch,
   fd_gain_spread and lag_mismatch together (checked with ``--samples 2``, which gave
   0.736 and 0.855 mV).

Noise at tt alone
   Rows noise and noise_stretch are judged at tt alone, and at ss and ff the model bench is
   read by model_gain alone. There the bench now runs only the decks that model_gain needs
   (stages and cds) and stops the graded burst at the stored levels, without the
   readout. At tt it runs as before. The planted fault cell_size runs model at every corner,
   so four of the six model runs in CI are the short ones. Note that ``signoff sim ... model
   --corner ss`` now fails rows noise and noise_stretch for want of a figure.

   .. list-table::
      :header-rows: 1
      :widths: 40 20 20

      * - model at ss
        - Before
        - After
      * - CPU (s)
        - 130.0
        - 72.7
      * - model_stored_gain, chain_stored_gain
        - 1.709, 1.76
        - 1.709, 1.76
      * - gain_error_pct
        - 2.873
        - 2.873

   transfer.csv came out identical, and every figure at tt is unchanged.

Saved vectors
   The calibration pairs now save cells 0 and 1 alone, and the lag burst the eight dark cells
   it reads. Neither moved the CPU time measurably. Model and burst already save only what
   they read.

Left as they are
   - The noise decks (``benches/noise``) cost 23 s of a model run at tt, most of it the vbn
     deck, which runs every bias line alone for the notes as well as all three together.
   - A larger time step pays but moves the figures. Store at tt with the largest step at
     0.05, 0.1, 0.2 and 0.5 ns took 233, 128, 85 and 54 s. Its step error was 0.572, 0.345,
     0.291 and 0.850 mV (the last with the first pair at 20 Mfps, 0.343 mV at 0.1 ns), and
     its lag 0.872, 0.870, 0.941 and 1.532 mV. The step is kept at 0.1 ns. Note that the
     step error moves by 0.23 mV between 0.05 and 0.1 ns, so a change of that size in it is
     within its numerical error.

Calibration pairs at their own step limit
   With pixel_core drawn, CI was over its budget again (57.7 CPU-minutes for ``make
   signoff`` against 55.6 for the landed design's whole ``.ci/run``). The calibration pairs
   are the burst's frames stretched 2 and 4 times, and most of their time points sat at the
   0.1 ns limit in the long flat stretches. Their step limit now stretches with them (0.2 and
   0.4 ns). Their edges are the burst's and are still resolved, because every PWL corner is
   a breakpoint. Store at tt went from a step error of 0.398 to 0.436 mV and at ss from 2.756
   to 2.787 mV, with lag, fd_gain, the conversion gain and the overdrives unchanged. The first
   pair only aims the slow pair at 0.4 V, so it then went to a 0.5 ns limit: the calibrated
   charge moved by 2 ppm at ss and the step error by under 0.001 mV at tt and ss.

Low-supply overdrive on the dark burst
   Row cell_overdrive_low_supply ran the whole store bench once more, at ff with 1.71 V, for
   one figure of the dark burst. A second bench, store_dark, runs store's dark burst alone
   (``benches/store.py --dark``), which no charge bears on. It gave 202.6 mV there, the figure
   the whole bench gave.

Block benches
   followers ran at a 0.02 ns step limit, vpre_settle at 10 ns and startup at 2 and 20 ns. At
   0.05 ns the worst overshoot at tt moved from 0.1507 to 0.1501 % and each followers run took
   22 s instead of 55 s. At 50 ns vpre's settling time moved from 8.41 to 8.37 us and each
   run took 15 s instead of 58 s. At 5 and 50 ns the start-up time moved from 5.803 to 5.799
   us, in 10 s instead of 20 s.

   amp at 0.1 ns instead of 0.05 ns was tried and not kept. The gain moved by -0.004, +0.004
   and +0.003 at tt, ss and ff, in 9 s instead of 15 s, but the stated spread over 6
   mismatch samples went from 0.0057 to 0.0069 (``.ci/run`` on e707ce6), so the step's own
   error was as large as the mismatch it states.

Measured
   Both runs are ``.ci/run`` on a clean clone with an otherwise idle machine (8 cores), timed
   by ``times`` after it as ``.ci/run`` itself now does.

   .. list-table::
      :header-rows: 1
      :widths: 40 20 20

      * - Run
        - CPU-minutes
        - Wall (s)
      * - landed design, a18ea8c
        - 55.6
        - 675
      * - this design with pixel_core extracted, d928b84
        - 40.5
        - 493

   That is 73 % of the landed design's CPU time. The same landed run beside other jobs had
   taken 68.2 CPU-minutes and 924 s, so the CPU time of a run depends on the machine's load
   by 20 % or more, and the two figures above were taken alike. ``make signoff`` alone on
   a6acfdc, with other jobs started beside it for part of its run, took 50.5 CPU-minutes.

Five blocks extracted and two more configurations
   ``.ci/run`` on a clean clone of 15d28e9 with nothing beside it took 77.0 CPU-minutes and
   940 s on the idle machine, against 40.5 on d928b84. Every pixel bench now carries
   column_bias's extraction (about 250 devices with their fingers and several hundred wiring
   capacitors), the faults check rebuilds the GDS for no_startup, and the configurations of
   column_bias and the pixel cell run their DRC, LVS and rows. The budget is 110
   CPU-minutes and 30 minutes of wall time. How the 36.5 CPU-minutes divide between these was
   not measured. The same run on 2b6b251, whose changes after 15d28e9 are documents and the
   datasheet generator's wording, took 88.7 CPU-minutes and 1070 s with the same figures,
   also with nothing else running. Why it took 15 % more was not found.

CI time on another machine
   ``.ci/run`` on a clean clone of 6226cbe took 141.9 CPU-minutes and 1535 s, over the budget
   of 110 CPU-minutes. The same run of b8813fb, before SF1, the boost and vpre changed, took
   145.4 CPU-minutes and 1594 s on the same machine, against 88.7 and 1070 s where it was first
   measured, and the store bench at tt took 220 s of CPU on both commits (``signoff sim
   signoff/ascura.toml store --corner tt --samples 0``, timed by ``/usr/bin/time``). The design
   changes therefore cost no CPU time, and the machine accounts for the excess. The run on
   f728c0a, whose changes after 6226cbe are documents, gave the same figures in 155.9
   CPU-minutes and 1737 s, so a run here spreads by about 10 %. Nothing was cut to bring it
   back under the budget.
