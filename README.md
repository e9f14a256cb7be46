# ascura

ascura is a burst-mode pixel hard macro for an ultra-high-speed scientific camera on SKY130.
It captures 16 frames at 20 Mfps into in-pixel analog memory and reads them out slowly
afterwards. Correlated double sampling is done in the pixel by an AC-coupled clamp and sample
stage, and a single NMOS used as a voltage-dependent capacitor raises the sampled signal about
twofold (G is 2.2 at tt, from g held once the sample switch has opened) before the 20 fF memory
cells, so their kTC noise is divided by the square of that gain. The chain follows the Type B
pixel of "Analysis and Design of a CMOS Ultra-High-Speed Burst Mode Imager with In-Situ Storage Topology Featuring In-Pixel CDS Amplification"
(sections 3.2 to 3.4), moved to 1.8 V devices.

For a camera: the conversion gain at FD is 38.8 uV/e- and the read noise 16.4 e- rms at tt by
the model (632 uV at FD, over the specification's 600 uV, so not signed off), the full well is
6698 to 7257 e- over the corners, and one pixel takes 174 uW during a burst. The
pixel is one drawn cell of 106.1 x 52.345 um (5554 um2, a 74.5 um pitch as a square of the
same area) that tiles in a column, and column_bias (12,706 um2) sits once at the column's foot.

```
      pd   tx  fd_rst_n       clamp_n  sample       inv dep_n        sel[15:0] wr_en bus_rst col_en
      |    |    |               |        |            |   |              |
  +---v----v----v---+   +-------v--------v-------+   +v---v---------+   +v-------------------------+
  | pixel_core      |sf | 100 fF MIM, 29 fF on X,| g | nfet varactor| g | write follower (own      |  col
  | TX, pfet reset  |-->| pfet clamp to vpre,    |-->| 36 fF MIM,   |-->| p-well), 16 cells        |--> 1 pF
  | and its dummy,  |   | CDS follower, nfet     |   | sd switches  |   | (20 fF MIM + nfet), bus  |  column
  | SF1, 186 fF MIM |   | sample switch          |   |              |   | reset to gnd, pfet read  |
  +--------^--------+   +----^------------^------+   +--------------+   | follower (own n-well)    |
           | vbs             | vpre       | vbs                         +----^----------------^----+
           |                 |            |                                  | vbn            | column source
  +--------+-----------------+------------+----------------------------------+----------------+---+
  | column_bias: reference with start-up, 4-bit trim (0.70 + 0.04 code), vbn, vbs with its sink   |
  | replica, pfet column source, vpre replica and buffer with filters held until start-up         |
  +-----------------------------------------------------------------------------------------------+
  burst_sequencer (SystemVerilog, 200 MHz, both edges) drives every control line through kit buffers
```

Every block is drawn (`layout/`, one file a block over the device drawers in
`layout/devices.py`), and `layout/pixel.py` places the four in-pixel blocks into the cell
pixel, with its LEF, and three pixels abutted into pixel_column3. The column's shared lines
(vdd, gnd, vbn, vbs, vpre, col and the burst controls) cross the pixel from edge to edge on
fixed met3 tracks at its left side. The readout controls (sel[15:0], bus_rst, col_en) are each
pixel's own pins at its right edge, since charge-sharing readout is destructive and a column
cannot share them.

![pixel cell](doc/layout_pixel.png)

## Results

Every figure below is from one run of `.ci/run` on a clean clone of commit 6226cbe (the design
of this release) with nothing beside it, which runs `make test`: `signoff run` on
`signoff/ascura.toml` (the pixel, tt 27 C 1.8 V, ss 0 C 1.71 V with resistors and capacitors
high, ff 70 C 1.89 V with them low, fixed-seed mismatch where a row asks for it), on the five
block configurations and on the pixel cell's. The six block and cell configurations ended
`SIGNOFF PASS`. `signoff/ascura.toml` ended `SIGNOFF OPEN`, because its noise row is not met
and stands in `signoff/pending` with its best figure after three recorded attempts, so this
release is not signed off. In the pixel benches all five blocks are simulated from their
extracted netlists (capacitance only), and only the kit buffers that drive the control lines
from their SPICE. signoff's own table labels the rows of benches that hold a kit buffer "met
on the schematic"; that label is listed in `signoff/pending` as a tool item, and the store,
burst and model benches print `extracted_blocks = 5`. Margin is the least distance to the
limit over the corners, as a fraction of the limit. Rows marked own are the project's.
`doc/datasheet.rst` has every row with its figure at each corner.

| Row | Limit | tt | ss | ff | Margin | Source | Status |
|---|---|---|---|---|---|---|---|
| burst_typical: frames written and read back | at least 16 | 16 | | | 0 frames | extracted | met |
| burst_corners: the same at every corner | at least 16 | 16 | 16 | 16 | 0 frames | extracted | met |
| store_step: worst 0.4 V step error over 16 frames | at most 4 mV | 0.49 | 1.97 | 0.75 | 51 % | extracted | met |
| store_step_mismatch: the same, 6 samples at tt | at most 4 mV | 0.78 to 1.84 | | | 54 % | extracted | met |
| power: burst power | at most 200 uW | 173.8 | | | 13 % | extracted | met |
| amp_gain: passive amplifier gain, g held after the sample switch opens | 2.0 to 3.5 | 2.21 | 2.14 | 2.26 | 7.2 % | extracted | met |
| fd_gain: FD to memory gain, every frame | 1.0 to 2.0 | 1.75 | 1.67 | 1.80 | 9.9 % | extracted | met |
| droop: stored-value droop over 2 us | at most 10 mV | | | 0.27 | 97 % | extracted | met |
| trim_error: trimmed bias current from target | at most 10 % | 1.27 | 2.66 | 1.51 | 73 % | extracted | met |
| trim_error_mismatch: the same, 10 samples at tt | at most 10 % | 1.49 to 3.05 | | | 69 % | extracted | met |
| bias_error_untrimmed: untrimmed error, stated | none | 4.87 | 13.07 | 9.87 | | extracted | stated |
| bias_spread_untrimmed and _trimmed: sigma/mean, 10 samples | none | 4.0 % and 1.2 % | | | | extracted | stated |
| bias_startup: start-up after the supply ramp | at most 10 us | 6.01 | 7.82 | 4.55 | 22 % | extracted | met |
| followers_stable: worst follower overshoot | at most 10 % | 1.03 | 0.59 | 1.51 | 85 % | extracted | met |
| noise: at FD, 27 C, estimate from .noise plus kT/C terms | at most 600 uV | 632.1 | | | -5.4 % | model | not met, pending |
| noise_stretch | at most 450 uV | 632.1 | | | | model | stretch, not met |
| model_gain: model's stored-frame gain against the transistors | at most 5 % | 0.83 | 0.97 | 1.24 | 75 % | model | met |
| sequencer_bench and sequencer_reset | 0 failures, 0 unknown | 0, 0 | | | | Icarus | met |
| sequencer_setup, _hold: worst slack, slow and fast Liberty, 5 % derate | at least 0 ns | 0.169, 0.104 | | | | routed | met |
| sequencer_route: violations after detailed routing | 0 | 0 | | | | routed | met |
| conversion_gain (own): FD step over the charge drawn from FD | at least 35 uV/e- | 38.8 | 38.7 | 38.9 | 10 % | extracted | met |
| fd_reset_level (own): dark FD above vdd after the reset opens | at most 20 mV | -40.9 | -28.3 | -50.4 | 48 mV | extracted | met |
| sample_overdrive (own): sample switch overdrive, dark | at least 150 mV | 379 | 222 | 563 | 48 % | extracted | met |
| memory_headroom (own): lowest stored light level | at least 200 mV | 299 | 240 | 349 | 20 % | extracted | met |
| cell_overdrive (own): cell switch overdrive, dark write | at least 100 mV | 315 | 246 | 401 | 146 % | extracted | met |
| cell_overdrive_low_supply (own): the same at ff, 1.71 V | at least 100 mV | | | 214 | 114 % | extracted | met |
| lag (own): dark after full-scale against dark after dark | at most 1 mV | 0.31 | 0.24 | 0.28 | 69 % | extracted | met |
| dark_rise (own): rise of the stored dark level over frames 1 to 14 | at most 1 mV | 0.60 | 0.70 | 0.63 | 30 % | extracted | met |
| lag_mismatch (own): the same, 6 samples at tt | at most 1 mV | 0.28 to 0.38 | | | 62 % | extracted | met |
| fd_gain_mismatch (own): mean of 16 frames, mean plus 3 sigma over 6 samples | at most 1.9 | 1.78 | | | 6.4 % | extracted | met |
| sink_match (own): in-pixel sink unit against its replica on vbs | at most 5 % | 0.90 | 0.46 | 1.50 | 70 % | extracted | met |
| share_gap (own): bus minus cell at the signal sample | at most 5 mV | 0.001 | 0.001 | 0.001 | 100 % | extracted | met |
| read_settle (own): column change in the last 10 ns | at most 0.5 mV | 0.14 | 0.09 | 0.19 | 62 % | extracted | met |
| vpre_settle (own): vpre within 1 mV after the supply ramp | at most 100 us | 9.48 | 10.09 | 6.80 | 90 % | extracted | met |
| vpre_leak (own): settled vpre against its filters shorted | at most 5 mV | 0.003 | 0.003 | 0.003 | 100 % | extracted | met |
| amp_gain_spread and fd_gain_spread (own): sigma, 6 samples | none | 0.0189 and 0.0130 | | | | extracted | stated |

The conversion gain at FD is 38.8 uV/e- at tt (row conversion_gain, the store bench's FD step
over the charge it draws from FD), and the model bench's noise of 632.1 uV at tt is 16.4 e-
at its own run's 38.5 uV/e-. FD has no capacitor of its own: a minimum pfet dummy on FD,
switched by the inverse of the reset, takes back the reset's channel charge and leaves FD's
dark level 28 to 50 mV under vdd. The full well is 7122 e- at tt, 6698 e- at ss and 7257 e- at
ff, 1.08 to 1.27 times the charge of the 0.4 V step, as the largest charge whose stored step
stays within 4 mV of the line through the steps up to the 0.4 V step (`make full-well`,
`sweeps/full_well.toml`, on commit b89f2be, with the circuits of this release). The
photodiode is a bench model that gives up all its charge, so the transfer's own limit is not
in that figure. The noise model (`ascura/model.py`, bench `benches/model.py`) takes every
parameter from block runs at its corner, with FD floating in its .noise decks as it does in
the burst, where SF1's gate follows its source through Cgs. SF1's term is the largest
(379 uV at FD). The three kT/C terms that the specification's capacitors set come to 388 uV,
which leaves 459 uV for every other term together against 500 uV today, so the noise row is
not met. The three attempts and their figures are in `doc/design_notes.rst` (SF1's noise with
FD floating), and the term table is the datasheet's noise plot.

| Drawn block | DRC (KLayout, Magic) | LVS | Row on the extracted netlist | Area |
|---|---|---|---|---|
| pixel_core | 0 errors | match | conversion gain 38.2 tt, 37.7 ss, 38.5 ff (at least 35 uV/e-) | 622 um2 |
| cds_stage | 0 errors | match | CDS follower overshoot 0.001 % at most (limit 10 %) | 995 um2 |
| passive_amp | 0 errors | match | gain 2.26 tt, 2.15 ss, 2.37 ff (2.0 to 3.5) | 155 um2 |
| memory_bank | 0 errors | match | droop 1.43 mV at ff (at most 10 mV) | 1751 um2 |
| column_bias | 0 errors | match | vpre_settle 9.48 tt, 10.09 ss, 6.80 ff (at most 100 us) | 12,706 um2 |
| pixel (the four blocks with their wiring, with a LEF) | 0 errors | match | FD-to-memory gain 1.70 tt, 1.61 ss, 1.78 ff (1.0 to 1.9); gain of the boost with the cell's wiring on g 2.15 tt, 2.04 ss, 2.26 ff (2.0 to 3.5) | 5554 um2 |
| pixel_column3 (three pixels abutted) | 0 errors | match | | 16,661 um2 |

The pixel is 106.1 um across the column and 52.345 um along it. Its width is set by the
memory bank's single row of 18 cells and the 13.4 um channel of shared tracks, and about
45 x 24 um above the bank is left empty. The memory takes 109 um2 a frame and the whole pixel
347 um2 a frame, against 8.3 um2 a frame for the reference's 30 um pixel with 108 cells. The
memory cells' MIMs sit over their switches, pixel_core's SF1 filter over its sink, and
column_bias's 16 large MIMs over its bands. cds_stage's two MIMs are not over devices:
its outline is set by the 10 um follower and the five-unit sink, which the capacitors already
fit beside, and over the sink the coupling capacitor's bottom plate (sf) would face the
switched sink nodes and the bias lines. passive_amp's MIM sits right of its pfet's n-well,
clear of the via stack on the varactor's gate and of the pixel's sf column, since over the
varactor its gnd plate would add capacitance to g and lower the boost.

The pixel benches of `signoff/ascura.toml` simulate the five leaf extractions, which leave out
the cell's wiring between the blocks on g and sf. `signoff/pixel.toml` therefore judges
FD-to-memory gain and the gain of the boost on the extracted cell as well. The noise model was
not run on the cell.

The planted faults are caught: no_startup (start-up device left out of column_bias's
schematic and drawing, caught by bias_startup), cell_size (memory cell 8 drawn at a quarter of
its length, caught by model_gain), write_pointer (frames counted from the flush slot, caught by
the sequencer testbench) and cell_contact (a cell switch's drain contact left out of the
layout, caught by LVS). The crossings (`make crossings` on commit b89f2be, with the circuits
of this release) met all 89 judged figures at 13 crossings, the least margins being
fd_gain_margin 1.873 against 1.9 (sf, 1.89 V, 0 C with the passives low), amp_gain 2.04
against 2.0 (ff transistors with the passives high), cell_overdrive 105.8 mV against 100
(fs, 1.71 V, 0 C) and sample_overdrive 180 mV against 150 (fs, 1.71 V, 0 C). The dark level's
rise over frames 1 to 14 is stated there, at most 1.33 mV (ss, 1.71 V, 70 C with the passives
high), over the 1 mV of the own row dark_rise, which is judged at tt, ss and ff. They are
recorded in `doc/crossings.rst`.
`signoff/pending` lists every row and part that is not met or not built, with its reason.

## Using it

The project needs the `signoff` command, which judges the benches against the specification's
limits, and the tools of the chip machine: ngspice 45, Icarus Verilog, Yosys, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, Magic, Netgen, KLayout, Python 3 (numpy, pytest,
gdstk and matplotlib, which make installs), and the sky130A PDK under `$PDK_ROOT`.
Only a run that ends `SIGNOFF PASS` is signed off. On this release every configuration in
`signoff/` but the pixel's ends `SIGNOFF PASS`, and `signoff/ascura.toml` ends `SIGNOFF OPEN`
on its noise row, which `signoff/pending` lists with its best figure beside a tool item and one
part that is not built, the column of pixels.

```
make burst    # one 16-frame burst and readout at tt, printing the stored and read-back frames
make test     # pytest, then signoff run on every configuration in signoff/
```

Both commands build what they need (the Icarus image of the sequencer, the GDS of the drawn
blocks and the pixel's LEF, the Python packages). `.ci/run` calls `make test` and prints CI's
CPU time (user plus system of every child) and wall time at its end. On a clean clone of
6226cbe it took 141.9 CPU-minutes and 1535 s, and on f728c0a (documents only after it, with
the same figures) 155.9 CPU-minutes and 1737 s. That is over the budget of 110 CPU-minutes,
though inside the 30 minutes of wall time, and the machine sets it: the same run of b8813fb,
whose figures were 88.7 CPU-minutes and 1070 s where they were first measured, took 145.4
CPU-minutes and 1594 s on this machine. Outside CI, `make crossings` runs the crossings,
`make full-well` the full-well sweep at tt, ss and ff, `make plots`
redraws the layout pictures in `doc/`, `make flow` routes the sequencer into `build/flow` and
draws it, and `make datasheet`, run after `make test`, writes the datasheet's tables and plots
from the run folders.
`make tables` writes the gm/ID and switch tables that the device comments cite into
`build/tables`.

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block, `pixel.spice`, which wires the four in-pixel blocks, and `pixel_column3.spice`, three pixels in a column |
| `layout/` | one gdstk script a block over the shared device drawers, the pixel cell with its LEF, and the script of their pictures |
| `rtl/` | the burst sequencer and its co-simulation shell |
| `benches/` | ngspice decks and the Python command benches; `benches/noise/` the .noise decks that the model bench runs |
| `ascura/` | the noise and gain model, the tester's trim search, measurements, frame timing and the sizing tables generator |
| `flow/` | the OpenROAD flow of the sequencer on sky130_fd_sc_hd, its constraints and timing script |
| `tests/` | pytest cases, the sequencer testbenches, and the inputs they read in `tests/cases/` |
| `signoff/` | the pixel's configuration, the drawn blocks' and the pixel cell's configurations, the specification's limits and the pending list |
| `crossings/` | the configuration run outside CI (`make crossings`) and its report generator |
| `sweeps/` | the full-well sweep, run outside CI (`make full-well`) |
| `doc/` | datasheet and its generator, design review, design notes, the crossings record and the pictures |

## Operation

start may come from off the macro at any time: it passes two registers, and the burst begins
15 to 20 ns after it rises. A burst opens with a 50 ns warm-up, in which the followers are biased while FD is held in
reset, and a flush frame, which runs the whole frame sequence and writes no cell. Frames 0 to 15
then follow at 50 ns each. In each frame FD is reset, X is clamped to vpre for 15 ns of reset
tracking, TX transfers the charge, and the CDS follower drives the varactor gate through the
sample switch while the varactor channel is inverted. The varactor is then depleted, which
lifts g about the varactor threshold by the gain G, and the write follower copies g onto the
selected cell. Readout starts 820 ns after frame 0 and gives each cell 125 ns. The bus is reset
to gnd (bus_rst high 0 to 25 ns) and the column is sampled near the end of the reset (A) and
again after it opens (R). The cell is then connected (sel 45 to 120 ns), its charge is shared
with the bus, and the column is sampled a third time (S). S - A - (1 - k)(R - A), with k the
share ratio C_cell / (C_cell + C_bus), is the cell level times the read-back slope (read_slope
of the model bench, 0.380 at tt), with the bus reset charge and the read follower's Vsg taken
out. The slope is k times the read follower's gain and moves with the corner, so the column
calibrates it. Cell 15 is read 2.0 us after it was written.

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
