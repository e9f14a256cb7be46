Design notes
============

Each note is a failure met while building the first cut, with its cause and the fix. Figures
are from ``signoff sim`` runs on the schematic at the corner named.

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

Memory headroom at ss (open)
   At ss the boosted dark level is 1.34 V and the write follower, with its body at gnd, drops
   0.8 V, so the light level is 128 mV and the write sink is in triode (own row
   memory_headroom, at least 200 mV). Tying the write follower's body to its source would
   lift both levels by about 0.15 V, but it raises the write follower's gain from about 0.88
   to 0.97. The FD-to-memory gain at ff is already 1.98 against its limit of 2.0, and G at ss
   is 2.05 against its floor of 2.0, so the extra gain must be taken out before the amplifier.
   A capacitor on X would do it, at the cost of CDS kTC noise referred to FD, which the noise
   model has to weigh first.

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
