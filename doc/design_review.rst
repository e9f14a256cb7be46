Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked
concrete cases through the plan by reading and arithmetic, and the plan was fixed for every
finding. A second reading of the plan raised five more cases (S1 to S5), which were checked
here by the shortest simulation that shows each. The table keeps each finding, the fix, and
the bench, test or run of this project that covers it. A cover marked *later* is not built
yet and is listed in ``signoff/pending``.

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
     - ``amp`` and ``store`` at tt, ss and ff (rows amp_gain, fd_gain, store_step);
       crossings *later*
   * - R2
     - The boost pivots on the varactor threshold, so a high sampled level drives g above
       vdd and the write switch loses its overdrive.
     - serious
     - dark overdrive 0.4 V from the vpre replica, boosted dark level under 1.68 V
     - ``store`` prints ``boost_dark_v`` and ``write_overdrive_mv`` at every corner
   * - R3
     - A pfet sample switch with its well at vdd has a 1.3 V threshold at ss and does not
       settle in 15 ns.
     - serious
     - nfet sample switch
     - ``store`` at ss, ``amp``; see S2, which finds the nfet short of overdrive at ss
   * - R4
     - A pfet read follower puts the column above what the cascoded sink allows.
     - serious
     - nfet read follower in its own p-well, cascoded nfet column sink, bus reset to vdd
     - ``burst`` at every corner, printing ``column_reference_v`` and
       ``column_signal_min_v``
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
     - ``model`` noise_uv and its term table *later*
   * - R7
     - Write-switch injection adds about 10 % of gain, so a model built from a run with the
       switch closed misses model_gain.
     - serious
     - G 2.3 at tt, FD to memory 1.74, model gain from a run that opens the switch
     - ``store`` and ``amp`` at every corner; ``model`` gain_error_pct *later*
   * - R8
     - Readout started while frame 15 was still being written, so cell 15 was lost.
     - serious
     - three-slot tail holding bias_en, wr_en, dep_n and sel15; readout from 820 ns
     - ``sequencer`` testbench (sel15 lasts 17.5 ns, no sel overlaps bus_rst_n low);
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
     - ``amp`` at every corner; sf and fs crossings *later*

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
     - Not built yet. The rule (subtract the reference sample scaled by C_bus/(C_bus+C_cell),
       and keep the residue of that factor's error) is written into the pending noise row.
     - ``model`` noise_uv *later*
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
       supply present from the start, and the bench prints no figure unless the final current
       of each ramp is within 5 % of it. With the start-up device removed the bench printed
       nothing, as it must.
     - ``startup`` at every corner; a planted start-up fault *later*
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
     - Held, and open. The bus stays 0.38 to 0.40 V above the cell at tt, ss and ff. The
       readout works by transfer to cutoff and decodes 16 of 16 frames at every corner. The
       threshold spread and its noise are not in a model yet.
     - ``burst`` prints ``share_gap_mv``; listed as readout_cutoff in ``signoff/pending``
