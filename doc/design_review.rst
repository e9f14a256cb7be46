Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked
concrete cases through the plan by reading and arithmetic, and the plan was fixed for every
finding. A second reading of the plan raised five more cases (S1 to S5), which were checked
here by the shortest simulation that shows each. The table keeps each finding, the fix, and
the bench, test or run of this project that covers it. A third table keeps the review of the first cut
(Q1 to Q15), a fourth the review of the noise closure (V1 to V5), a fifth the review of
the plan beyond the specification (W1 to W6), and the last the faults found in the landed
design later (X1 on).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 25 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A pfet CDS follower needs Vsg near 1.1 V at ss, so the sampled level is so high that
       the boost cannot empty the varactor channel and the gain falls to 1 to 2.
     - serious
     - nfet CDS follower in its own p-well, pfet clamp to a high vpre made by a replica in
       column_bias
     - ``amp`` and ``store`` at tt, ss and ff (rows amp_gain, fd_gain, store_step); the
       crossings run (``make crossings``, ``doc/crossings.rst``)
   * - R2
     - The boost pivots on the varactor threshold, so a high sampled level drives g above
       vdd and the write switch loses its overdrive.
     - serious
     - dark overdrive 0.345 V from the vpre replica, boosted dark level under 1.68 V
     - ``store`` prints ``boost_dark_v`` and ``cell_overdrive_mv`` at every corner (own rows
       cell_overdrive and cell_overdrive_low_supply)
   * - R3
     - A pfet sample switch with its well at vdd has a 1.3 V threshold at ss and does not
       settle in 15 ns.
     - serious
     - nfet sample switch
     - ``store`` at ss, ``amp``; see S2, which finds the nfet short of overdrive at ss
   * - R4
     - A pfet read follower puts the column above what the cascoded sink allows.
     - serious
     - First cut: nfet read follower, bus reset to vdd. Replaced after Q1 by a short, wide
       pfet read follower (Vsg 0.75 V at 20 uA, tt) and a pfet column source.
     - ``burst`` at every corner prints ``column_high_v`` and ``follower_vsg_v``
   * - R5
     - A capacitor photodiode drains through TX in subthreshold, so frame 0 of a light
       burst is short.
     - serious
     - photo-charge drawn from FD by a current gated by tx, photodiode node held at its
       pinning level
     - ``store`` prints ``frame0_offset_mv`` (frame 0 against frames 1 to 15)
   * - R6
     - The noise budget left out the X divider and the write follower, and gave the CDS
       follower a strong source: 682 uV.
     - serious
     - followers in their own p-wells, X under 5 fF, weak sinks, write follower noise from
       .noise with the switch in place
     - ``model`` noise_uv and its term table at tt (row noise, 560 uV after the noise
       closure). SF1's and the CDS follower's sinks are at 0.27 and 0.21 of their followers'
       gm on their own line vbs (see V1).
   * - R7
     - Write-switch injection adds about 10 % of gain, so a model built from a run with the
       switch closed misses model_gain.
     - serious
     - G 2.3 at tt, FD to memory 1.74, model gain from a run that opens the switch
     - ``store`` and ``amp`` at every corner; ``model`` gain_error_pct at every corner
       (row model_gain), whose write gain comes from a run that opens the cell switch
   * - R8
     - Readout started while frame 15 was still being written, so cell 15 was lost.
     - serious
     - three-slot tail holding bias_en, wr_en, dep_n and sel15; readout from 820 ns
     - ``sequencer`` testbench (sel15 lasts 17.5 ns, no sel overlaps bus_rst);
       ``burst`` frame 15
   * - R9
     - Write settling to 1 % alone is the whole 4 mV step budget.
     - serious
     - stored-step budget split into write, sampling, injection and droop
     - ``store`` at every corner and with 6 mismatch samples
   * - R10
     - Control pairs changed on one clock edge, so buffer skew set their order.
     - minor
     - outputs on both clock edges with 2.5 ns gaps
     - ``sequencer`` testbench asserts every gap
   * - R11
     - rst_n named both the sequencer reset and the FD reset.
     - minor
     - the output is fd_rst_n
     - ``sequencer_reset`` in Icarus
   * - R12
     - The droop budget used the nominal 20 fF, where the low corner gives 16.7 fF.
     - minor
     - 80 pA budget, bus kept above gnd while cells hold
     - ``droop`` at ff and 70 C
   * - R13
     - store is the longest deck and every run repeats the trim search.
     - minor
     - store budgeted at 4 minutes, trim search in one ngspice session
     - CI time printed by ``.ci/run``
   * - R14
     - A fixed vpre moves the varactor overdrive by 0.18 V from ss to ff.
     - serious
     - vpre from a replica of the CDS follower and the varactor threshold
     - ``amp`` at every corner; sf and fs in the crossings run

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 25 24

   * - Id
     - Failing case
     - Severity
     - Outcome here
     - Covered by
   * - S1
     - The bus reset noise of the charge-sharing readout does not cancel when the plain
       reference sample is subtracted, because the cell spreads the same charge over a larger
       capacitance. About 213 uV at FD is left, and a model that drops the term passes at
       598 uV while the pixel misses 600 uV.
     - serious
     - Three-sample decode S - A - (1 - k)(R - A). The model keeps the bus reset kT/C times
       the error of the decode's k against the share that its read run measures (term
       mem_rst), and the bus reset switch's noise during sample A (term bus_live).
     - ``model`` noise_uv, terms mem_rst and bus_live
   * - S2
     - With its body at gnd, the nfet sample switch has no overdrive at the dark level at ss,
       so g cannot settle after a light frame.
     - serious
     - Held. ss showed a 22 mV short sample and 35 mV of step error. The switch is now in its
       own p-well on the follower output and L=1.5, with 167 mV of overdrive at ss.
     - own row sample_overdrive (at least 150 mV), ``store`` at every corner
   * - S3
     - start_us can read 0 when the reference never starts, because the column current is
       then a constant leakage.
     - serious
     - Handled in the bench. The 5 % band is taken around an operating point solved with the
       supply present from the start. A ramp whose final current is not within 5 % of it
       prints the record length as start_us, which fails the row.
     - ``startup`` at every corner; the planted fault no_startup (start-up device left out)
       is caught by bias_startup
   * - S4
     - Searching the trim at each corner's temperature and supply hides the drift of a die
       trimmed once at room temperature.
     - serious
     - Handled. The tester searches at 27 C and 1.8 V for each process corner and mismatch
       sample, holds the code, and the trim bench reports the worst error over the corner's
       own conditions and 0 C and 70 C at 1.71 V and 1.89 V. ``store`` and ``burst`` use the
       code found at 27 C and 1.8 V.
     - ``trim`` rows trim_error and trim_error_mismatch
   * - S5
     - The nfet cell switch cuts off before the charge sharing with the bus completes, so the
       bus keeps more of the cell's change and each reading holds the switch threshold.
     - serious
     - Closed by the readout rebuild of Q1. The bus is reset to gnd and the sharing completes.
     - own row share_gap (at most 5 mV) in ``burst`` at every corner

Review of the first cut
-----------------------

The first cut was read as netlists and waveforms, and a burst with a pattern it never used
was run at five crossings. The findings and what was done here:

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 25 24

   * - Id
     - Failing case
     - Severity
     - Fix here
     - Covered by
   * - Q1
     - With the bus reset to vdd the nfet cell switch cut off 0.3 to 0.5 V short of sharing,
       the column still moved at the signal sample and the top levels were compressed. A
       held-out pattern at sf, 1.71 V and 0 C decoded 10 of 16 frames.
     - serious
     - Bus reset to gnd by an nfet (bus_rst, idle low), sharing that completes, pfet read
       follower in its own n-well with col_en in its drain, pfet column source in
       column_bias, 1 pF column load in every bench, 125 ns cell slots with sel 75 ns
     - ``burst`` at every corner: burst_corners, own rows share_gap (at most 5 mV) and
       read_settle (at most 0.5 mV); burst at sf and fs in the crossings run
   * - Q2
     - amp_gain 2.04 at sf and fs and fd_gain 1.98 at ff left 1 to 2 % of margin.
     - serious
     - Gains reallocated on measured stage gains: a 34 fF MIM on X for the front gain, G set
       by the 23 fF MIM on g, write follower in its own p-well
     - ``amp`` and ``store`` at every corner on the extracted core, and in the crossings
       run; own rows amp_gain_spread and fd_gain_spread over 6 mismatch samples
   * - Q3
     - vpre (416 uV), vbn (272 uV) and the bus reset residue were left out of the noise
       budget, over a band nobody stated.
     - serious
     - One .noise deck a term (``benches/noise``), each from 1 kHz up, run by the ``model``
       bench at every corner through the extracted blocks. vpre is filtered at 20 kHz; the
       pseudo-resistor filter was not kept (``doc/design_notes.rst``).
     - ``model`` noise_uv, term bias (vpre and vbn together)
   * - Q4
     - The benches loaded the column with 70 fF.
     - serious
     - 1 pF column load in the pixel benches and the read-path noise deck
     - ``burst``, ``noise_read``
   * - Q5
     - A W=2 L=0.5 pfet follower at 20 uA needs Vsg 1.41 V at ss, and a 1 pF column
       settles too slowly.
     - serious
     - W=12 L=0.15 read follower at 20 uA, column source gate filtered at 400 kHz
     - ``burst`` prints ``column_high_v`` and ``follower_vsg_v``; read_settle at every
       corner
   * - Q6
     - Raising G while holding FD-to-memory gain lowered the front gain and the noise
       budget.
     - serious
     - front gain 0.80 to 0.82 (extracted), attenuation kept out of the chain after the
       amplifier
     - ``store`` prints front_gain, boost_gain and write_gain; noise table
   * - Q7
     - Subtracting a (1 - k)-scaled reference leaves k times the follower's Vsg.
     - serious
     - Three column samples a cell: S - A - (1 - k)(R - A)
     - ``burst`` decode; ``tests/test_measure.py`` cases with a Vsg shift that the decode
       ignores
   * - Q8
     - A 0.75 V dark cell left the cell switch 0.12 V of overdrive at ss.
     - serious
     - Write follower in its own p-well; levels kept between the sink floor and the switch
       threshold
     - own rows cell_overdrive (at least 100 mV) at every corner and
       cell_overdrive_low_supply at ff and 1.71 V; memory_headroom
   * - Q9
     - Stage gains of the first cut missed the measured FD-to-memory gain by 14 %.
     - moderate
     - ``store`` prints each stage's gain with every switch opened as in the burst
     - ``store`` front_gain, boost_gain and write_gain
   * - Q10
     - The sequencer held bus_rst_n high in the burst, which would ground an nfet-reset bus.
     - minor
     - bus_rst active high, idle low
     - ``sequencer`` testbench; ``burst``
   * - Q11
     - The read noise term counted only kT/C of the column.
     - minor
     - The read-path deck includes the follower, the column source and the three-sample
       weighting
     - ``noise_read``
   * - Q12
     - The plan asked for under 5 fF on X and also allowed a capacitor there.
     - minor
     - 3.25 fF of wiring on X (extracted) besides the 34 fF MIM, which the noise table counts
     - ``signoff extract`` of cds_stage; noise table
   * - Q13
     - The coupling capacitor had its bottom plate on X.
     - minor
     - Every MIM has its bottom plate on a driven or grounded node (XCc on SF1's output)
     - ``cds_stage`` LVS (the top plate is the first terminal); extracted X capacitance
   * - Q14
     - 600 uV at FD is about 46 e- with 9 fF of MIM on FD; a camera counts electrons.
     - minor
     - The ``model`` bench prints the conversion gain from the charge that the chain run draws
       from FD (13.6 uV/e- at tt) and noise_e (41.2 e-); the datasheet states both
     - ``model`` conversion_gain_uv_per_e and noise_e; ``doc/datasheet.rst``
   * - Q15
     - A dark frame after a full-scale frame was stored about 4 mV off at ss.
     - serious
     - Two causes were found. g settled through the W=1 sample switch with a 3 ns time
       constant (now W=2), and the full-scale frame's follower swings kicked vbn by 0.8 mV
       through the sinks' overlap capacitance (vbn now 4 pF). On the drawn bank the cells
       coupled 0.1 fF to their neighbours, which a shield in every gap removes.
     - own row lag (at most 1 mV) in ``store`` at every corner

Review of the noise closure
---------------------------

With every row but noise met on the drawn core, the plan's noise closure was read by one
reviewer who had no part in it, by hand arithmetic on the project's recorded figures.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 25 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - Sinks at a quarter of their follower's gm by degeneration drop 0.1 to 0.2 V and carry
       about half the current at the old vbn. Built on vbn's cascode their replica sits in
       triode and the in-pixel units carry 15 to 50 % more.
     - serious
     - SF1's and the CDS follower's sinks are degenerated units on their own line vbs, made
       by a copy of the trim legs into a replica unit under its own bias_en switch copy, with
       its own 4 pF. The write sinks stay on vbn. The column source's diode branch idles in
       the burst with vbp held, which pays for the line.
     - own row sink_match (in-pixel unit against the replica, at most 5 %) at every corner;
       power; memory_headroom and sample_overdrive at ss
   * - V2
     - vpre and vbn carry the same reference noise with opposite effect on g, so filtering
       only the replica leaves the bias term near 190 uV. FD-to-memory gain is highest at ff,
       1.89 V and 0 C.
     - serious
     - vpre's replica and the gate of its buffer's current source both filtered; the CDS
       sinks off vbn; the model prints vpre, vbn and vbs apart and together; the crossing ff,
       1.89 V, 0 C added
     - ``model`` term table (bias by line); ``make crossings`` at ``ff_cold_high_supply``
       with fd_gain and fd_gain_margin (at most 1.9)
   * - V3
     - The burst's share ratio is a mean of large-signal ratios that holds the cell switch's
       injection, not the gain that refers noise.
     - serious
     - The model reads back its graded burst and refers the read terms through the slope of
       read-back on stored level. The deck's read gain was itself 12 % low, which was the
       real cause of the old figures (see the design notes).
     - ``model`` prints read_slope beside the probes' share ratio; ``tests/test_measure.py``
       fits known levels with an offset that a mean of ratios gets wrong
   * - V4
     - A pseudo-resistor filter released at the sequencer's reset, before the reference has
       started, keeps a half-started level for seconds, and g then samples below the
       varactor threshold at ss.
     - serious
     - The filters' shorts are held by column_bias's own start-up sense plus a delay longer
       than the start-up limit
     - own rows vpre_settle (at most 100 us after the supply ramp) and vpre_leak (settled
       vpre against the filters shorted, at most 5 mV) at every corner
   * - V5
     - In a column the pixels share one pixel's vpre and vbn drive, so crosstalk fails at
       three or four pixels and droop over the column's readout limits its length.
     - serious
     - Shared drivers scaled per pixel, crosstalk at N and 2N, droop over the whole readout
     - not built: the column of pixels is later work and stands in ``signoff/pending``

Review of the plan beyond the specification
-------------------------------------------

With every row met and the noise at 560 uV, the plan's next steps (a conversion gain that a
camera needs, every block drawn and the pixel as one cell, CI's time, a column of pixels) were
read by one reviewer who had no part in them, by reading and hand arithmetic on the netlists
and the project's records, with some checks of the landed design that the project had not run.
W1 and W4 are answered by the pixel cell. W2 and the crosstalk half of W4 belong to the
column of pixels, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 25 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - With sel[15:0], bus_rst and col_en on shared tracks, reading one pixel's cell k shares
       every pixel's cell k onto its own bus, and charge-sharing readout is destructive.
     - serious
     - The readout controls stay ports of each pixel, gated by a row select or driven as row
       lines.
     - The drawn cell pixel has sel0 to sel15, bus_rst and col_en as its own pins at its right
       edge, off the shared tracks (``tests/test_pixel_layout.py``, readout ports end in the
       cell). LVS of the three-pixel cell pixel_column3 in ``signoff/pixel.toml`` holds each
       pixel's readout ports apart. How a column drives them and a bench that decodes every
       frame of every pixel are the column's (``column`` in ``signoff/pending``).
   * - W2
     - Scaling vpre's buffer and vbn's diode per pixel loads pb, so bias_startup fails by
       three pixels, and no bench runs column_bias with more than one pixel's load.
     - serious
     - The scaled drivers get their own diode, fed through one mirror.
     - not built: ``column`` in ``signoff/pending`` (startup and vpre_settle at the largest N)
   * - W3
     - A capacitance-only extraction holds only the wiring, so a conversion gain from the
       extracted FD capacitance leaves out SF1's gate, the junctions and the reset dummy, and
       reads several times too high.
     - serious
     - The conversion gain is FD's step over the charge the bench draws from FD, simulated on
       the extracted pixel_core.
     - own row conversion_gain (at least 35 uV/e-) in ``store`` at every corner, and the row
       of the same name on pixel_core alone (``signoff/pixel_core.toml``); own row
       fd_reset_level (at most vdd + 20 mV) in ``store``
   * - W4
     - Deep n-well pockets nearer a cell edge than half the kit's spacings pass DRC on one
       cell and fail when cells abut, and a column simulated from one cell's extraction has no
       coupling between neighbours.
     - serious
     - Every deep n-well keeps 3.15 um and every n-well 2.25 um inside the drawn boundary of
       pixel_core, column_bias and the pixel cell. Three pixels abutted as a column places
       them form the cell pixel_column3.
     - ``tests/test_pixel_layout.py`` (wells keep half spacing from the edges); KLayout and
       Magic DRC and LVS of pixel_column3 in ``signoff/pixel.toml``. The crosstalk on its
       middle pixel is the column's (``column`` in ``signoff/pending``).
   * - W5
     - The CI budget of 80 CPU-minutes cannot be reached by the plan's examples, since the
       store bench needs its dark, light and lag bursts.
     - serious
     - Budget of 110 CPU-minutes with every block extracted, found in the benches' own shape;
       the lag burst stays in every store run, since the lag row now also runs over
       mismatch.
     - ``.ci/run`` prints its CPU and wall time: 77.0 CPU-minutes and 940 s with every block
       extracted (clean clone of 15d28e9), 88.7 and 1070 s on 2b6b251
   * - W6
     - FD-to-memory gain reaches 1.948 at sf, 1.89 V, 0 C and 1.922 at ff, 1.89 V, 0 C with
       the passives low, and 1.98 at three sigma of mismatch, against the 2.0 limit.
     - serious
     - The X divider grows so that FD-to-memory gain keeps 5 % inside 2.0 there and over
       mismatch.
     - ``make crossings`` with fd_gain and fd_gain_margin (at most 1.9) at both crossings;
       own row fd_gain_mismatch (mean plus three sigma at most 1.9) in ``store`` at tt


Found in the landed design
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 25 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - The SF1 deck drove FD, hiding SF1's gate following out through Cgs while FD floats:
       1024 uV.
     - serious
     - SF1 at L=0.15, 184 fF filter, 145 fF on g; 630 uV, unmet
     - ``model``, FD floating in its decks
   * - X2
     - The amp benches read g while the sample switch conducts, counting its injection as
       boost; held, G is 1.90 at ss on the pixel.
     - minor
     - varactor W=7.7, X divider 29 fF, dark overdrive 0.345 V
     - amp_gain in ``signoff/pixel.toml``, held reading in ``amp``


Matching in the drawn blocks
----------------------------

The plan's section on drawing every block names the matching that the bias accuracy and the
conversion gain rest on. Each item is held by a test of the drawing or by a run on the
extracted layout, as listed. A table test checks the drawn order that the layout script
follows, and the runs check what the extraction then does to the rows.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Item of the plan
     - Covered by
   * - Beta multiplier's one and four units interdigitated, dummies at both ends
     - ``tests/test_column_bias_layout.py`` (units interdigitated between dummies); LVS of
       ``signoff/column_bias.toml`` drops the shorted dummies and matches the rest
   * - Trim legs' 8 um units and the base leg in one array, each bit spread across it, with
       dummies; the vbs legs likewise beside the vbn legs
     - ``tests/test_column_bias_layout.py`` (trim bits share one centre); rows trim_error,
       trim_error_mismatch (10 samples) and the stated spreads in ``signoff/ascura.toml``,
       simulated on the extracted legs
   * - Every replica beside the device it copies, in the same orientation (vpre's follower
       and varactor replicas, vbs's sink unit, the column source's diode and its copies)
     - ``tests/test_column_bias_layout.py`` (replicas beside what they copy); rows
       sink_match and vpre_settle, and the store bench's dark level, on the extracted block
   * - Start-up devices and the start-up hold
     - row bias_startup and the planted fault no_startup, which removes XS1 from the layout
       and the schematic alike; rows vpre_settle and vpre_leak in ``signoff/ascura.toml`` and
       ``signoff/column_bias.toml``
   * - Pseudo-resistors and their diodes in their own p-wells in deep n-well, so no junction
       on gf or pbo leaks to a supply
     - ``tests/test_column_bias_layout.py`` (pseudo-resistors in their own p-wells); LVS with
       the bodies g, pb and a; row vpre_leak (settled vpre against the filters shorted)
   * - MIM filters and decoupling over the devices they serve
     - ``tests/test_column_bias_layout.py`` (large MIMs sit over devices); the MIM rows sit
       over the bands listed in ``doc/design_notes.rst`` (column_bias floorplan), of which
       gf's and vpre's are not over their own filter and buffer
   * - FD as short as it can be, SF1 in its own p-well and deep n-well beside its sinks, the
       reset dummy beside the reset pfet in the same orientation
     - rows conversion_gain on ``signoff/pixel_core.toml`` and in ``store``, fd_reset_level
       in ``store``
   * - The pixel's shared lines on fixed tracks from edge to edge, the readout controls its
       own, the wells half the kit's spacings from its edges (W1, W4)
     - ``tests/test_pixel_layout.py``; DRC and LVS of pixel and pixel_column3 and the LEF
       check in ``signoff/pixel.toml``; row fd_gain on the extracted pixel cell
