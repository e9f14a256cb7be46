# ascura

ascura is a burst-mode pixel hard macro for an ultra-high-speed scientific camera on SKY130.
It captures 16 frames at 20 Mfps into in-pixel analog memory and reads them out slowly
afterwards. Correlated double sampling is done in the pixel by an AC-coupled clamp and sample
stage, and a single NMOS used as a voltage-dependent capacitor raises the sampled signal about
twofold (G is 2.15 at tt) before the 20 fF memory cells, so their kTC noise is divided by the square of that
gain. The chain follows the Type B pixel of "Analysis and Design of a CMOS Ultra-High-Speed
Burst Mode Imager with In-Situ Storage Topology Featuring In-Pixel CDS Amplification"
(sections 3.2 to 3.4), moved to 1.8 V devices.

```
      pd   tx  fd_rst_n       clamp_n  sample       inv dep_n        sel[15:0] wr_en bus_rst_n
      |    |    |               |        |            |   |              |
  +---v----v----v---+   +-------v--------v-------+   +v---v---------+   +v------------------------+
  | pixel_core      |   | cds_stage              |   | passive_amp  |   | memory_bank             |
  | TX, pfet reset, |sf | 100 fF MIM, pfet clamp | g | nfet varactor| g | write follower, 16 cells|  col
  | 9 fF FD, SF1    |-->| to vpre, CDS follower, |-->| 26 fF MIM,   |-->| (20 fF MIM + nfet),     |-->
  | in deep n-well  |   | nfet sample switch     |   | sd switches  |   | bus reset, read follower|
  +--------^--------+   +----^------------^------+   +--------------+   +----^-------------^------+
           | vbn             | vpre       | vbn                              | vbn         | column sink
  +--------+-----------------+------------+----------------------------------+-------------+------+
  | column_bias: reference with start-up, 4-bit trim (0.70 + 0.04 code), cascoded sink, vpre     |
  +-----------------------------------------------------------------------------------------------+
  burst_sequencer (SystemVerilog, 200 MHz, both edges) drives every control line through kit buffers
```

## Results

Every figure below is from one run of `signoff run signoff/ascura.toml -j 8` on the schematic
(no block is drawn yet), at the corners tt (27 C, 1.8 V), ss (0 C, 1.71 V, resistors and
capacitors high) and ff (70 C, 1.89 V, low), with fixed-seed mismatch where a row asks for it.
The noise model, the model's gain agreement and the sequencer's OpenROAD flow are not built
yet. Rows marked own are the project's, from cases found by reading the plan.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| burst_typical: frames written and read back | at least 16 | 16 | | | schematic, met |
| burst_corners: the same at every corner | at least 16 | 16 | 16 | 16 | schematic, met |
| store_step: worst 0.4 V step error over 16 frames | at most 4 mV | 0.48 | 3.66 | 0.03 | schematic, met |
| store_step_mismatch: the same, 6 samples at tt | at most 4 mV | 0.26 to 2.55 | | | schematic, met |
| power: burst power | at most 200 uW | 124.5 | | | schematic, met |
| amp_gain: passive amplifier gain | 2.0 to 3.5 | 2.15 | 2.05 | 2.25 | schematic, met |
| fd_gain: FD to memory gain, worst frame | 1.0 to 2.0 | 1.81 | 1.66 | 1.98 | schematic, met |
| droop: stored-value droop over 2 us | at most 10 mV | | | 0.10 | schematic, met |
| trim_error: trimmed bias current from target | at most 10 % | 2.6 | 1.3 | 1.8 | schematic, met |
| trim_error_mismatch: the same, 10 samples at tt | at most 10 % | 1.2 to 3.4 | | | schematic, met |
| bias_error_untrimmed: untrimmed error, stated | none | 2.6 | 8.1 | 15.5 | schematic |
| bias_spread_untrimmed and _trimmed: sigma/mean, 10 samples | none | 2.2 % and 1.2 % | | | schematic |
| bias_startup: start-up after the supply ramp | at most 10 us | 1.85 | 2.50 | 1.40 | schematic, met |
| followers_stable: worst follower overshoot | at most 10 % | 0.96 | 0.09 | 3.10 | schematic, met |
| sequencer_bench and sequencer_reset | 0 failures, 0 unknown | 0, 0 | | | Icarus, met |
| sample_overdrive (own row): sample switch overdrive, dark | at least 150 mV | 316 | 167 | 498 | schematic, met |
| memory_headroom (own row): lowest stored light level | at least 200 mV | 225 | 128 | 318 | schematic, missed at ss |
| noise, model_gain | 600 uV, 5 % | | | | model not built |
| sequencer_setup, _hold, _route | slack 0, no violation | | | | flow not built |

`signoff/pending` lists every row that is not met or not built, with its reason.

## Using it

The project needs the `signoff` command, which judges the benches against the specification's
limits, and the tools of the chip machine: ngspice 45, Icarus Verilog, Python 3 with numpy, and
the sky130A PDK under `$PDK_ROOT`. Only a run that ends `SIGNOFF PASS` is signed off; this
first cut ends `SIGNOFF OPEN` because the items in `signoff/pending` are still open.

```
make burst    # one 16-frame burst and readout at tt, printing the stored and read-back frames
make test     # pytest, then signoff run on every configuration in signoff/
```

Both commands build what they need (the Icarus image of the sequencer, the Python packages).
`make tables` writes the gm/ID and switch tables that the device comments cite into
`build/tables`.

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block, and `pixel.spice`, which wires them |
| `rtl/` | the burst sequencer and its co-simulation shell |
| `benches/` | ngspice decks and the Python command benches |
| `ascura/` | the tester's trim search, measurements, frame timing and the sizing tables generator |
| `tests/` | pytest cases, the sequencer testbenches, and the inputs they read in `tests/cases/` |
| `signoff/` | the configuration, the specification's limits and the pending list |
| `doc/` | design review and design notes |

## Operation

A burst opens with a 50 ns warm-up, in which the followers are biased while FD is held in
reset, and a flush frame, which runs the whole frame sequence and writes no cell. Frames 0 to 15
then follow at 50 ns each. In each frame FD is reset, X is clamped to vpre for 15 ns of reset
tracking, TX transfers the charge, and the CDS follower drives the varactor gate through the
sample switch while the varactor channel is inverted. The varactor is then depleted, which
lifts g about the varactor threshold by the gain G, and the write follower copies g onto the
selected cell. Readout starts 820 ns after frame 0. For each cell the bus is reset to vdd, the
column is sampled, the cell is connected, and the column is sampled again.

| Signal (active) | Time in frame k |
|---|---|
| fd_rst_n low | 0 to 2.5 ns |
| clamp_n low | 0 to 17.5 ns |
| tx | 20 to 30 ns |
| inv | 20 to 42.5 ns |
| sample | 25 to 40 ns |
| dep_n low | 45 to 65 ns |
| sel[k] | 45 to 62.5 ns |

The trim code is found by the tester script at 27 C and 1.8 V, as a die is trimmed once, and is
held at every other temperature and supply.
