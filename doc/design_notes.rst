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
   switch is now W=2.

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

Noise
-----

Noise table at FD
   The model is not built yet, so the noise at FD (27 C) is estimated here by hand. Circuit
   terms come from the .noise decks of ``noise/noise.toml`` (``make noise``, schematic, tt),
   each integrated from 1 kHz, the burst repetition rate assumed, up to 10 GHz. The kTC terms
   use the capacitances that those decks measure. Every term is referred to FD through the
   gains that ``store`` measures on the extracted core at tt in ``signoff run
   signoff/ascura.toml`` (FD to the held g 0.806, FD to memory 1.60), and the read terms
   through the deck's bus-to-column gain (0.744) and the share ratio that ``burst`` prints
   (0.462). vpre and vbn share the reference's noise and partly cancel, so they are one term
   (alone they are 275 and 171 uV at FD).

   .. list-table::
      :header-rows: 1
      :widths: 30 12 10 18 10 10 10

      * - Term
        - Node
        - At node (uV)
        - Band
        - Gain to FD
        - At FD (uV)
        - Budget (uV)
      * - CDS clamp kTC
        - X, 136.3 fF
        - 174
        - kT/C
        - 0.814
        - 214
        - 220
      * - Sampling kTC
        - g, 88.1 fF
        - 217
        - kT/C
        - 0.806
        - 269
        - 300
      * - Memory kTC
        - cell, 20.4 fF
        - 451
        - kT/C
        - 1.600
        - 282
        - 270
      * - SF1 and its sink, clamp release and sample
        - g
        - 235
        - 1 kHz to 10 GHz
        - 0.806
        - 292
        - 190
      * - CDS follower and its sink
        - g
        - 226
        - 1 kHz to 10 GHz
        - 0.806
        - 281
        - 150
      * - Write follower and its sink
        - cell
        - 186
        - 1 kHz to 10 GHz
        - 1.600
        - 116
        - 80
      * - vpre and vbn together
        - cell
        - 398
        - 1 kHz to 10 GHz
        - 1.600
        - 249
        - 200 (120 and 80)
      * - Read follower and column source, decoded
        - col
        - 112
        - 1 kHz to 10 GHz
        - 0.550
        - 204
        - 130
      * - Cell switch while sharing, decoded
        - col
        - 45
        - 1 kHz to 10 GHz
        - 0.550
        - 82
        - none
      * - Bus reset residue
        - bus
        - 14
        - kT/C of 23 fF times 0.02, and the live A sample
        - 0.739
        - 19
        - 40
      * - Total (root sum of squares)
        -
        -
        -
        -
        - 697
        - 562 (limit 600)

   The estimate is about 700 uV against the 600 uV row. The two followers, vpre and vbn, and
   the read path are each well over their share of the budget, and the three kTC terms alone
   are 444 uV. The noise row stays open until the model is built and the circuit is changed
   where it shows the need.

vpre over its budget (three attempts)
   - A 4 MOhm and 2 pF filter on the replica took vpre from 416 to 224 uV at vpre. 172 uV of
     it lies below the 20 kHz corner and comes from the reference core (XM1 alone 137 uV).
   - Pseudo-resistors (back-to-back diode-connected pfets) on the replica and on the gate of
     the buffer's current source took vpre to 51 uV. After power-up they left vpre 0.47 V low
     one second later, because a pseudo-resistor only conducts in subthreshold near its
     equilibrium, and column_bias has no signal to short them at power-up. Not kept.
   - Ordinary 4 MOhm filters on both and 2 pF on vpre gave 207 uV. Not kept, because the gain
     over the first filter was small for 3 pF more.

   The fix is a quieter reference core or a replica whose level shift does not carry the
   reference current. vpre_noise stays in ``signoff/pending``.

Other noise attempts
   - 100 fF on SF1's output and on fo took those terms from 235 to 198 uV and from 226 to
     202 uV at g. The CDS follower's noise runs from 1/f up to 100 MHz, so the filter caught
     little of it. Not kept.
   - A 0.2 MOhm resistor in series with the trim legs' gates made vbn worse (251 against
     226 uV), because its own noise reached vbn through the legs' gm. Not kept.
   - The column source gate filter and the smaller bus capacitor (share ratio 0.34 to 0.46)
     took the read path from 435 to about 200 uV at FD, and the 4 pF on vbn took vbn from 270
     to 219 uV at vbn. Both are kept.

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
