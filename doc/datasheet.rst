ascura datasheet
================

ascura is a burst-mode pixel hard macro on SKY130 (sky130A, 1.8 V devices). It captures 16
frames at 20 Mfps into in-pixel analog memory and reads them out afterwards at 125 ns a cell.
Correlated double sampling is done in the pixel by an AC-coupled clamp and sample stage, and
a single nfet used as a voltage-dependent capacitor lifts the sampled signal by about 2.2
before the 20 fF memory cells, so their kT/C noise is divided by the square of the gain in
front of them. A SystemVerilog sequencer drives every control line, and a tester script trims
the bias once per die.

These notes give what a user of the macro needs: the pins, the timing, the operating
conditions, and every row of the specification with its figure at each corner and its
source. Only a run that ends ``SIGNOFF PASS`` is signed off. The five drawn blocks'
configurations and the pixel cell's end ``SIGNOFF PASS``, and the pixel's own configuration
ends ``SIGNOFF OPEN`` on its noise row, which is not met and is listed in
``signoff/pending`` (``.ci/run`` on a clean clone of commit 6226cbe). This release is
therefore not signed off.

Block diagram
-------------

::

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

Every block is drawn, and their extracted netlists are simulated in every pixel bench. The four
in-pixel blocks form the drawn cell pixel (see Pitch and power), and column_bias sits once at
the foot of a column.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Pin
     - Direction
     - Function
   * - vdd, gnd
     - supply
     - 1.71 to 1.89 V, one supply for every block
   * - clk
     - in
     - sequencer clock, 200 MHz; both edges are used, so its duty cycle must be near 50 %
   * - rst_n
     - in
     - asynchronous reset of the sequencer, active low, released through two registers
   * - start
     - in
     - starts one burst and its readout; may come from off the macro at any time, and must be
       seen low before the next burst
   * - busy, done
     - out
     - busy from the warm-up to the last cell's readout; done after it
   * - trim0 to trim3
     - in
     - bias trim code, static, set once per die by the tester at 27 C and 1.8 V
   * - col
     - out
     - column line, loaded by 1 pF and sampled three times a cell by the column circuit

The pixel's internal controls (fd_rst_n, tx, clamp_n, sample, inv, dep_n, sel0 to sel15,
wr_en, bus_rst, bias_en, col_en) come from the sequencer through kit buffers
(sky130_fd_sc_hd__buf_2).

The drawn cell pixel has these pins (``build/lef/pixel.lef``, written by ``make gds``):

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Pins
     - Layer
     - Place
   * - col, gnd, vbn, vbs, vpre, vdd, bias_en, wr_en, tx, fd_rst_n, clamp_n, sample, inv, dep_n
     - met3
     - tracks from the bottom edge to the top edge at x = 0.85 to 13.15 um, which abutted
       pixels join
   * - col_en, bus_rst, sel0 to sel15
     - met2
     - the pixel's own, at its right edge (y = 21.7 to 30.2 um)
   * - pd, fd
     - met2, met1
     - inside the cell, for the photodiode and the benches' charge source

Timing
------

A burst starts 15 to 20 ns after start rises, with a 50 ns warm-up in which the followers are
biased while FD is held in reset, and a flush frame that writes no cell. Frames 0 to 15 follow
at 50 ns each. Readout starts 820 ns after frame 0 and gives each cell 125 ns, so cell 15 is
read 2.0 us after it was written.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Signal (active)
     - Time in frame k
     - Purpose
   * - fd_rst_n low
     - 0 to 2.5 ns
     - FD reset
   * - clamp_n low
     - 0 to 17.5 ns
     - X clamped to vpre, 15 ns of reset tracking
   * - tx
     - 20 to 30 ns
     - charge transfer
   * - inv
     - 20 to 42.5 ns
     - varactor channel inverted
   * - sample
     - 25 to 40 ns
     - g follows the CDS follower
   * - dep_n low
     - 45 to 65 ns
     - varactor emptied, g lifted by G
   * - sel[k]
     - 45 to 62.5 ns
     - cell k written

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Readout, cell k
     - Time in its 125 ns slot
     - Purpose
   * - bus_rst
     - 0 to 25 ns
     - bus reset to gnd
   * - sample A
     - 23 ns
     - column during the reset
   * - sample R
     - 42 ns
     - column after the reset opens
   * - sel[k]
     - 45 to 120 ns
     - cell shares its charge with the bus
   * - sample S
     - 117 ns
     - column after sharing

The column circuit forms S - A - (1 - k)(R - A) with k = 0.43, which is the cell level times
the read-back slope (read_slope of the model bench, 0.380 at tt), with the bus reset charge
and the read follower's Vsg taken out. The slope is k times the read follower's gain and moves
with the corner, so the column calibrates it.

Operating conditions
--------------------

- Supply 1.71 to 1.89 V, temperature 0 to 70 C. The corners are tt (1.8 V, 27 C), ss
  (1.71 V, 0 C, resistors and capacitors high) and ff (1.89 V, 70 C, both low).
- Column load 1 pF. Burst power is 173 uW per pixel at tt, column_bias included.
- The trim code is found at 27 C and 1.8 V and held at every other temperature and supply.
- Between bursts FD is held in reset and X clamped, so both nodes sit at known levels.
- After power-up, vpre is within 1 mV of its settled level 7.4 to 9.8 us after the supply
  ramp ends (row vpre_settle, at most 100 us, at tt, ss and ff). Its noise filters are
  shorted until 28 to 57 us after the reference has started, and opening them moves vpre by
  under 0.2 mV, so the noise figure holds from about 60 us after power-up. This holds for a
  power-up from a discharged supply. After a supply dropout of a few microseconds at ss the
  start-up hold is not re-armed, and vpre stays far from its level for milliseconds (failing).
  Start bursts, and the dark bursts that they are compared with, no sooner than about 60 us
  after power-up, when the bias lines have settled. An earlier burst stores levels that drift
  against those of a later one.

Results
-------

The table below is generated from the run folders of ``.ci/run`` on a clean clone of 6226cbe
by ``doc/datasheet_figures.py`` (``make datasheet`` does the same after ``make signoff``). The source of each figure is taken from
the bench, because signoff's own table labels the rows of every bench that holds a kit buffer
"schematic".

.. include:: datasheet_rows.rst

Conversion gain, noise and full well
------------------------------------

FD carries no capacitor. A minimum pfet dummy on FD, turned on by the inverse of fd_rst_n just
after the reset opens, takes back the reset's channel charge, and FD's dark level sits 41 mV
under vdd at tt, 28 mV at ss and 50 mV at ff (row fd_reset_level, at most 20 mV over vdd).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss
     - ff
     - Source
   * - Conversion gain at FD, in the pixel (row conversion_gain)
     - 38.8 uV/e-
     - 38.7 uV/e-
     - 38.9 uV/e-
     - ``.ci/run``, store
   * - Conversion gain at FD, pixel_core alone (its configuration's row)
     - 38.2 uV/e-
     - 37.7 uV/e-
     - 38.5 uV/e-
     - ``.ci/run``, conversion_gain
   * - Charge of the 0.4 V memory step
     - 5909 e-
     - 6240 e-
     - 5709 e-
     - ``.ci/run``, store
   * - Full well
     - 7122 e-
     - 6698 e-
     - 7257 e-
     - ``make full-well``
   * - Noise at FD, 27 C (not met, limit 600 uV)
     - 632.1 uV, 16.4 e-
     -
     -
     - ``.ci/run``, model

The conversion gain is FD's step over the charge that the bench draws from FD in the same
frame, so it holds every device's capacitance on FD as well as the extracted wiring. The block
alone reads about 2 % lower than the pixel, because Magic counts the dummy's shared FD junction
twice (see ``doc/design_notes.rst``). The noise in electrons is the model's noise over the
conversion_gain row at tt.

The full well is the largest charge whose stored step stays within 4 mV (the store row's
accuracy) of the line through the steps up to the 0.4 V step, from a burst whose charge rises
from dark to 2.5 times full scale (``make full-well``, ``sweeps/full_well.toml``, on commit
b89f2be, with the circuits of this release). It is 1.08 to 1.27 times the charge of the 0.4 V step (row
full_well_over_step of that configuration, at least 1). Past it the stored step compresses. The photodiode is a bench model
that gives up all its charge, so the transfer's own limit, where FD nears the pinning level,
is not in this figure.

The noise referred to FD is 632.1 uV rms at 27 C, over the specification's 600 uV, and the
row stands in ``signoff/pending``. It is an estimate from .noise plus kT/C terms, integrated
from 1 kHz (the burst repetition rate we assume) to 10 GHz, with FD held in every .noise deck
only at its DC level, so that it floats as in the burst and SF1's gate follows its source
through Cgs. SF1's term is then the largest. The three kT/C terms that the specification's
100 fF, 75 fF and 20 fF capacitors set come to 388 uV of it. The plot draws each term of this
run beside the design before the noise closure (grey, 644 uV), whose term table is the
``model`` bench's terms.csv from ``signoff sim signoff/ascura.toml model --corner tt`` on
commit 50faaa4, kept as ``doc/noise_terms_before.csv``. That run held FD from an ideal source
in the SF1 deck, so its SF1 term is low by the factor that the floating gate adds. The
closure, the three attempts since, and the changes are described in ``doc/design_notes.rst``.

.. image:: datasheet_noise.png

Dark level over the burst
-------------------------

The stored dark level rises by 0.60 mV over frames 1 to 14 at tt, 0.70 mV at ss and 0.63 mV at
ff (row dark_rise, at most 1 mV, ``.ci/run`` on 6226cbe, store). With every block from its
schematic it rose 0.25 mV at tt. The rest comes from column_bias's drawn wiring, which moves
pb, vbsr and vbn a few mV at the burst's start (``doc/design_notes.rst``). Over the crossings
the largest rise is 1.33 mV, at ss, 1.71 V, 70 C with the passives high, where it is stated
and has no limit (``make crossings`` on commit b89f2be, ``doc/crossings.rst``). Frame 0 sits
1.16 mV below to 0.16 mV above frames 1 to 14, and frame 15 0.39 to 0.64 mV below them. The step of each frame is
taken against the same cell's dark level, so none of this enters the step. Over mismatch the
cells spread by about 1 mV around the dark level in no order, a fixed pattern of the cell
switches that a dark frame takes out.

Pitch and power
---------------

The four in-pixel blocks are placed into one drawn cell, pixel, which tiles in a column. The
lines that a column shares cross it from its bottom edge to its top edge on fixed met3 tracks
(col, gnd, vbn, vbs, vpre, vdd and the burst controls), and its readout controls (sel0 to
sel15, bus_rst, col_en) are its own pins on its right edge. Areas are signoff's area figures
(``.ci/run`` on 6226cbe):

.. list-table::
   :header-rows: 1

   * - Cell
     - Width x height (um)
     - Area (um2)
   * - pixel_core
     - 49.2 x 12.6
     - 622
   * - cds_stage
     - 48.9 x 20.4
     - 995
   * - passive_amp
     - 19.6 x 7.9
     - 155
   * - memory_bank
     - 84.0 x 20.8
     - 1751
   * - pixel (the four blocks with their wiring)
     - 106.1 x 52.345
     - 5554
   * - pixel_column3 (three pixels abutted)
     - 106.1 x 157.035
     - 16661
   * - column_bias (one per column)
     - 117.8 x 107.8
     - 12706

The pixel's pitch is 106.1 um across the column and 52.345 um along it, 74.5 um as a square of
the same area. The memory takes 109 um2 a frame (1751 um2 for 16 cells of 20 fF), and the
whole pixel 347 um2 a frame, against 8.3 um2 a frame for the reference's 30 um pixel with 108
cells. The pixel's width is set by the memory bank's single row of 18 cells and the 13.4 um
channel of shared tracks, and about 45 x 24 um above the bank is left empty. A pixel takes
174 uW during a burst at tt with its own column_bias (row power); column_bias is later shared
by a column of pixels.

Each block's MIM plates sit over devices where that helps: the memory cells' MIMs over their
switches, pixel_core's SF1 filter over its sink, and column_bias's 16 large MIMs over its
bands. cds_stage's XCc and XCx are not over devices, because cds_stage's outline is set by
its 10 um follower and five-unit sink, both capacitors already lie inside it, and over the sink
XCc's bottom plate (sf) would face the switched sink nodes and the bias lines. passive_amp's
XCp sits right of its pfet's n-well, clear of the via stack of the varactor's gate and of the
pixel's sf column, because over the varactor its gnd bottom plate would add capacitance to g
and lower the boost.

Bias spread
-----------

The column current is 20 uA at the target. Untrimmed, its error from target is 4.9 % at tt,
13.1 % at ss and 9.9 % at ff, and its spread over 10 mismatch samples is 4.0 % (sigma/mean).
Trimmed, the worst error over each corner's own conditions and 0 to 70 C at 1.71 and 1.89 V
is 2.7 % (ss), 3.1 % over 10 mismatch samples at tt, and the spread is 1.2 %. The untrimmed
spread was 1.9 % with column_bias from its schematic (``.ci/run`` on d928b84). On the drawn
block (``.ci/run`` on 15d28e9) the mismatch draws fall on each finger and on the base leg's 18
units, and why the spread doubled has not been traced.

.. image:: datasheet_trim.png

Main curves
-----------

A 16-frame burst with four light levels at tt, and its readout:

.. image:: datasheet_burst.png

FD-to-memory transfer at each corner, from the ``model`` bench's graded burst:

.. image:: datasheet_transfer.png

Layouts
-------

The pixel cell, with the shared tracks at its left edge and the readout pins at its right
(``make plots``, from the GDS that ``make gds`` builds):

.. image:: layout_pixel.png

Its blocks and column_bias:

.. image:: layout_pixel_core.png

.. image:: layout_cds_stage.png

.. image:: layout_passive_amp.png

.. image:: layout_memory_bank.png

.. image:: layout_column_bias.png

The sequencer, routed on sky130_fd_sc_hd by the stock OpenROAD flow (``make flow``):

.. image:: sequencer_routed.png

Crossings
---------

Each block's shortest bench was run outside CI at 13 crossings of process, supply,
temperature and passives (``make crossings``). The record, with the commit it was run on, is
``doc/crossings.rst``.
