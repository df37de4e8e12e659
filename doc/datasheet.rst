wadi-print datasheet
====================

wadi-print is a 256-bit SRAM fingerprint macro for SKY130. It is a 16 x 16 array of 6T cells that
works as ordinary SRAM, and any of its rows can regenerate a per-die identity on demand, without a
power cycle, by the low-and-low write (Okumura et al., "A 128-bit Chip Identification Generating
Scheme Exploiting SRAM Bitcells with Failure Rate of 4.45x10^-19", section III). It uses nfet_01v8
and pfet_01v8 only, runs from 1.62 V to 1.98 V and from -40 C to 85 C, and is not trimmed.

Each row has a pMOS header on its cell supply VBC, and each column has an nMOS pair that grounds
both bitlines. A regeneration writes the row to zero, floats its VBC, grounds the bitlines and
raises the wordline, so both nodes of every cell fall to ground. The wordline then drops, the
header turns back on, and as VBC rises the two load pMOS of each cell race. The loads are
minimum-size, so their threshold mismatch decides the bit. The row is then read as usual. The
other 15 rows keep their data, and the regenerated row loses the data it held.

The macro ships with the sequencer ``rtl/wadi_seq.sv``, the timed model ``model/wadi_macro.sv`` and
the drawn core (array, headers and grounding pairs) in ``layout/``.

Using the macro
---------------

The sequencer runs at 100 MHz and drives every pin from a flop. One regeneration of row 5 followed
by its read takes 13 cycles, and Q is captured on the edge that ends the last (two characters per
10 ns cycle, ``-`` high, ``_`` low)::

    cycle     0 1 2 3 4 5 6 7 8 9 101112
    phase     P W F D I R R R R R C A S 
    A[3:0]    ==========================   row 5 throughout
    PCHB      __------------------__----   low: precharge in P and in the recharge cycle C
    WEN       __--______________________   write D = 0 (initialise)
    WLEN      __--__--______________--__   write, discharge, read access
    HDROFF    ____------________________   row's header off: float, discharge, isolate
    BLGND     ______----________________   bitlines grounded in discharge and isolate
    SAEN      ________________________--   sense; Q captured at its end

P is the precharge, W the initialising write of zeros, F the float, D the discharge, I the
isolation cycle (the wordline is down a full cycle before the header's release), R the release and
A and S the read. BLGND waits for the discharge cycle, so the initialising write's wordline, which
falls a decoder delay after the float begins, never meets grounded bitlines.

A write is a precharge cycle and a WEN and WLEN cycle. A read is a precharge cycle, a WLEN cycle and
a SAEN cycle. The sequencer takes a new start in the last cycle of an operation, so 16 writes and
16 reads take 80 cycles.

Pins
----

Every pin leaves the macro's bottom edge, on the layer given (``build/layout/wadi_macro.lef``, which
``make`` writes from the assembled layout; x is from the macro's left edge).

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Active
     - Layer, x (um)
     - Effect
   * - A3..A0
     - in
     -
     - met2; A0 8.79, A1 10.47, A2 8.37, A3 9.63
     - row address; change it only while HDROFF is low and, up to the decoder's delay, while WLEN
       is low
   * - WLEN
     - in
     - high
     - met2; 7.95
     - wordline of row A
   * - HDROFF
     - in
     - high
     - met2; 10.89
     - header of row A off, so its VBC floats
   * - BLGND
     - in
     - high
     - met3; 123.665
     - every bitline pair grounded; only while HDROFF is high
   * - PCHB
     - in
     - low
     - met3; 131.245
     - every bitline pair precharged and equalised to VDD
   * - WEN
     - in
     - high
     - met3; 132.445
     - write drivers on: D = 1 stores a 1 (node Q, on the BL side, high); never with SAEN
   * - D15..D0
     - in
     -
     - met2; D[i] at 26.225 + 6.68 i
     - write data, column i on D[i]
   * - SAEN
     - in
     - high
     - met3; 130.045
     - sense amplifiers resolve; Q = 1 when BL is above BLB
   * - Q15..Q0
     - out
     -
     - met3; Q[i] at 25.38 + 6.68 i
     - read data, held after SAEN falls
   * - VDD, VSS
     - supply
     -
     - met2; VDD 20.44, VSS 21.53
     - 1.62 V to 1.98 V

Results
-------

Every figure below comes from ``signoff run`` on the two configurations: ``signoff/wadi.toml``
(the macro, with its drawn blocks simulated from their extraction) and ``signoff/wadi_core.toml``
(the drawn core alone, with DRC and LVS). Each cell gives the worst figure at that corner, and the
last column says what netlist it comes from. Mismatch rows use the kit's mismatch models with seeds
1 to N, the same at every corner. Transient runs carry no device noise, so the locked Hamming
distance rows cover supply and temperature only, and each corner's bits are compared with the same
process at 1.8 V and 27 C (so tt, compared with itself, gives 0). Row hd_within_noise adds seeded
device noise (see the noise section below).

.. include:: results.rst

Fingerprint
~~~~~~~~~~~

.. image:: img/fingerprint_corners.png

The within-class Hamming distance stays far below the 12% limit because the pull-downs are wide
(2.2/0.30 um), so the loads' threshold spread sets the bit and moves little with supply and
temperature. The fraction of ones is near 0.47 at every corner. A larger draw of 2,048 seeds at tt
(``make ones-bias``) gives 0.489, with a 95% interval of 0.468 to 0.511.

.. image:: img/split.png

Device noise
~~~~~~~~~~~~

ngspice's devices are silent in transient, so the fingerprint rows cover supply and temperature
only, and at tt they compare a run with itself. The noisy fingerprint bench (``benches/noisy.py``)
adds seeded noise to the seeded cell of the fingerprint row, in its own copy of the extracted
netlist. Each latch device gets a channel noise current, drain to source, of density 4kT gamma gm
sized at the cell's own metastable point from ``.noise`` (Q and QB tied, VBC at 0.75 VDD), held in
steps of 20 ps, or a fifth of the latch's regeneration time constant where that is shorter (10 ps at
ff in the recorded run). The current scales with the square root of the device's drain current, so
a device that carries none, as both nodes float near ground before the release, injects nothing.
Each latch device also gets a constant gate offset, drawn once a regeneration, that carries its
flicker noise from one over ten years up to the latch's band (3 to 7% of the thermal variance at the
five corners). Each storage node takes a kT/C charge sample as the wordline turns off (1.0 mV rms on
the split at tt, with C taken at 0 V, where the wordline's fall leaves the nodes). Every noise seed
is kept apart from the mismatch seed, and the corner's regenerations and the 1.8 V, 27 C one take
different noise seeds.

.. list-table::
   :header-rows: 1

   * - Corner
     - HD with noise, 256 seeds
     - Latch estimate of the noise part
   * - tt
     - 0.98%
     - 3.4%
   * - ss
     - 1.95%
     - 3.4%
   * - ff
     - 1.95%
     - 5.2%
   * - sf
     - 0.59%
     - 3.7%
   * - fs
     - 2.73%
     - 2.9%

The HD with noise is the pooled within-class distance of two noisy regenerations at the corner
against one noisy regeneration at 1.8 V and 27 C (``make noise-hd`` on the noise code of commit
cdc37b1, extracted cell and loads, folder ``build/noise-hd``), so it holds both the corner's flips
and the noise's. Every corner meets the 6% target. CI runs the smoke row hd_within_noise at tt and
ss on 32 seeds. The latch estimate (row noise_hd_estimate) takes the tie current's density S at the
metastable point from ``.noise``, with sigma^2 = S tau / C^2 on the split (the difference of the two
node currents has density 4S), against the tie-current offset of 256 cells (13.3 mV at tt). It reads
1.1 to 6 times the bench. Regenerating 64 seeded cells 16 times each (``make flip-prob``, same code,
folder ``build/flip-prob``) gave a mean flip probability of 1.95% at tt and 0.78% at ss, against
2.37% and 2.44% from the estimate. Most cells never flip, and the few that do lie near balance (tt
seed 5 flipped 9 times in 16).

Generation time and the timed model
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. image:: img/generation.png

Generation time runs from BCSW (the header's gate) falling through VDD/2 to the last entry of any of
the row's 32 nodes into the 10% band of the rail that it settles at. A cell has decided when its low
node enters the band of ground, and its high node then follows VBC. After the release VBC rises to
about 1.3 V within 1.5 ns at ss, and then only slowly, because every cell that is still deciding
draws current from it and every flip pulls it down again. A row whose cells all decide early
therefore settles only once VBC has recovered, and a row with a nearly balanced cell settles a
little after that cell flips. Row 5 of the extracted core at ss, 1.62 V and -40 C took 4.6 to 8.2 ns
over seeds 1 to 48.

The timed model gives each row its own generation time from the imbalance of its most balanced cell
(``generation_ns`` in ``model/wadi_macro.sv``):

.. math::

   t_{dec} = t_1 + \tau \ln\frac{1\,\mathrm{nA}}{I_r}, \qquad t_{cell} = t_{dec} + t_{finish}

   t_{gen} = \max(t_{settle}, t_{cell})
             + t_{recover} \ln\left(1 + e^{-\left|t_{cell} - t_{settle}\right| / t_{recover}}\right)

The high node misses the band by VBC's own charging tail and by the dip that the last flip left, and
both decay over about t_recover. Where the two times meet, the row therefore takes t_recover ln 2
longer than either of them. Every figure is measured at the run's corner and seed by
``benches/model.py``:

.. list-table::
   :header-rows: 1

   * - Term
     - Meaning
     - Where it comes from
   * - I_r
     - smallest imbalance among row r's 16 cells, sqrt((I_load + w I_access)^2 + I_floor^2)
     - DC analysis of the extracted core deck, with sources added only. I_load is Q's load current
       less QB's with both nodes held at 0 V, WL low and VBC at 0.75 VDD. I_access is the same
       difference with both nodes at 50 mV, WL at VDD and VBC at 0 V.
   * - t_1, tau, w
     - decision law (when a cell of imbalance I decides, from the release) and the weight of the
       access term
     - least squares over the 128 cells of the row deck (eight rows of 16 extracted cells, each row
       with its header, grounding pairs and the core's wire loads), whose imbalances come from the
       same two DC runs on a copy of that deck
   * - I_floor
     - imbalance at which the law reaches the mean decision of the row deck's four most balanced
       cells, standing for what the two DC terms leave out
     - row deck
   * - t_settle, t_finish, t_recover
     - when a cell that decided early is in the band, how long a late cell's high node takes after
       its decision, and how fast both shortfalls decay
     - least squares of the same soft maximum against the settling times of the row deck's 128
       cells

At ss, 1.62 V, -40 C and seed 1 the figures are t_1 = 9.55 ns, tau = 1.03 ns, w = -0.045,
I_floor = 22.1 nA, t_settle = 4.52 ns, t_finish = 0.39 ns and t_recover = 0.49 ns. Row 5's weakest
cell gives I_r = 23.0 nA, so t_dec = 6.33 ns and t_gen = 6.73 ns, against 6.90 ns on the extracted
core (``signoff sim signoff/wadi.toml model --corner ss --samples 48``, folder ``build/h3/model_ss48``, model against the extracted core). Without
mismatch, as in the sequencer's bench, every cell decides and settles at once: tau and t_recover
are 0, t_1 is the median decision, and every row takes the median cell's settling time.

Row model_tgen compares the model with row 5 of the extracted core at the same corner and seed. On
ss seeds 17 to 48, which nothing in the model was fitted on, 28 of 32 rows were within 15%. The four
others held a cell within about 15 nA of balance by the DC terms, and the model was 15.1 to 24.4%
faster than the core on them (they stand in ``signoff/pending``). At ff and fs on seeds 1 to 16 the
model was within 4.0% and 6.7% of the extracted core (folder ``build/h3/model_fffs16``).

Read margin
~~~~~~~~~~~

.. image:: img/read_margin.png

Energy
~~~~~~

The macro's own supply, apart from the pin buffers, integrated over each operation on the extracted
core and periphery (each block from its own layout), in the same runs as the results table. The write and read figures
are the checkerboard bench's 16 writes and 16 reads divided by 16. Its deck takes looser time steps
than the macro bench's, which moved the checkerboard's energy at tt by 0.3% against the same deck at
ngspice's own settings (see the design notes).

Every regeneration opens with a precharge cycle. One that follows another operation with no idle
cycle between, as in an enrollment or a reconstruction, also recharges the bitlines that operation
discharged, and so takes more than the table gives; this datasheet has no figure for that case.

.. list-table::
   :header-rows: 1

   * - Operation
     - Supply energy at tt
     - Bench
   * - Regeneration and read of one row (13 cycles), from idle with every bitline precharged
     - 0.41 pJ a bit, 6.5 pJ a row
     - macro, seeds 1 and 2
   * - Write of one 16-bit word (2 cycles)
     - 3.3 pJ
     - sram, seeds 1 and 2
   * - Read of one 16-bit word (3 cycles)
     - 4.7 pJ
     - sram, seeds 1 and 2

Layout and area
---------------

.. image:: img/layout_macro.png

The macro is drawn whole in Magic from the kit's device generators (``layout/``, built by ``make``)
and assembled by abutment: the decoder on the left of the core, and under each column a sense
amplifier and then a precharge and write driver, which reach the bottom edge where every pin leaves.
Straps of a few tenths of a micron join the blocks across the gaps that keep their edge shapes
apart. ``make`` also writes the LEF abstract, ``build/layout/wadi_macro.lef``, with every pin on
metal 2 or 3 and its direction and use, and the rest of each layer as obstruction.

.. list-table::
   :header-rows: 1

   * - Block
     - Size (um)
     - Area (um2)
     - Transistors
   * - wadi_macro, outline
     - 133.36 x 57.28
     - 7,638 (budget 9,000)
     - 2,520
   * - wadi_core: 16 x 16 cells, row headers, grounding pairs
     - 109.83 x 37.04
     - 4,068
     - 1,584
   * - wadi_dec
     - 19.73 x 51.06
     - 1,007
     - 328, drawn as 388 fingers
   * - wadi_sa, one a column
     - 6.68 x 14.53
     - 97.0
     - 29, drawn as 36 fingers
   * - wadi_colpw, one a column
     - 6.68 x 4.91
     - 32.8
     - 9

.. image:: img/layout_cell.png

The drawn cell is 6.68 um by 2.11 um on its pitch (14.1 um2). Each size is the block's abutment
outline; signoff's ``area_um2`` figures are a little larger where an implant reaches past the
outline. The sense amplifier's input pair, latch nMOS and latch pMOS are each split into two equal
fingers, interdigitated M P M P with the two fingers of a device facing opposite ways, and the tail's
two fingers sit at the ends of the input row, so every input finger has the same neighbours. The
amplifier is drawn as its own mirror image with M and P exchanged, so its two outputs see matched
wiring (4.45 fF on OUTM and 4.37 fF on OUTP, extracted). Its systematic offset with mismatch off is
5.0, 2.6 and 6.7 mV at tt, ss and ff on the extracted layout, against 1.5 to 2.1 mV on the
schematic (bisection decks run while it was drawn, not kept). The column driver is mirrored about
the column's centre. The ring of dummy cells around the array is not drawn.

Drawn blocks on their own
~~~~~~~~~~~~~~~~~~~~~~~~~

Each drawn block has a configuration of its own that runs DRC, LVS and its extraction and judges it
alone at tt, ss and ff on seeds 1 and 2 (the column driver also at fs, 1.62 V, -40 C). The figures
are from the extracted blocks (hand runs of ``signoff run`` on each configuration while they were
drawn; ``doc/results.rst`` gives the CI run's).

.. list-table::
   :header-rows: 1

   * - Block and bench
     - Limit
     - tt
     - ss
     - ff
   * - wadi_sa, ``benches/sense.sp``: Q settled within 10% of its rail after SAEN, 100 mV split of
       either sign, bitlines loaded as in the column and driven through 50 kohm
     - 5 ns, no wrong decision
     - 0.95 ns
     - 1.39 ns
     - 0.72 ns
   * - wadi_colpw, ``benches/write.py``: slowest write of 16 extracted cells, each value over its
       opposite, from WEN to both storage nodes past VDD/2
     - 5 ns
     - 0.68 ns
     - 0.92 ns (fs, 1.62 V, -40 C: 0.89 ns)
     - 0.56 ns
   * - wadi_dec, ``benches/decode.py``: slowest selected WL to 90% of its swing after WLEN, with the
       extracted core's loads; highest unselected line
     - 2.5 ns; 10% of VDD
     - 0.54 ns; 1.4%
     - 0.79 ns; 1.1%
     - 0.44 ns; 1.5%

On the macro extracted whole (``signoff/wadi_macro.toml``, row function_drawn) a regeneration of
row 5 under the sequencer reads back every bit at tt on both seeds.

The sequencer
-------------

``rtl/wadi_seq.sv`` goes through the kit's stock OpenROAD flow on sky130hd at 100 MHz
(``flow/flow.tcl``) and is judged at the slow (ss, 1.60 V, -40 C) and fast (ff, 1.95 V, -40 C)
Liberty corners one at a time with a 5% derate. It routes with no violation on an 87 um square die,
with 1.53 ns of setup slack and 0.46 ns of hold slack at the slow corner and 6.18 ns and 0.15 ns at
the fast one, with the platform's nominal extraction at both (the ``.ci/run`` on a clean clone of
commit 56935a7). Its own testbench runs it around the timed model with a fixed-seed random order of regenerations, writes and reads, a start while busy and a reset
in the middle of a regeneration, and checks the pin protocol and every read word.

An enrollment (op 3) regenerates and reads row ``addr`` 15 times back to back, which takes
13 x 15 = 195 cycles, 1.95 us at 100 MHz. The count is the parameter ENROLL_COUNT, which must stay at
15, because the helper data's code is sized at the mask rate of 15 regenerations and more would
mask more cells. Each read updates a count of ones and a disagreement flag for every column. The
intermediate reads raise no ``valid``.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Meaning
   * - op = 3
     - in
     - enroll row ``addr``
   * - rdata[15:0]
     - out
     - after an enrollment, the majority of each column's reads, with the one-cycle ``valid``
   * - mask[15:0]
     - out
     - columns that read both values in the last enrollment, held until the next one ends
   * - enrolled
     - out
     - one-cycle strobe with ``valid`` at the end of an enrollment
   * - lock
     - in
     - from the chip's secure logic, sampled with ``start`` only. A start while ``lock`` is high is
       refused: no pin moves, ``busy`` stays low and no ``valid`` follows. An operation already
       taken runs to its end and gives ``valid`` (and ``enrolled``) with ``rdata`` and ``mask`` at
       zero. ``rdata`` and ``mask`` read zero from the first rising edge that samples ``lock``
       high until the next result after it falls.

The sequencer's bench runs a full enrollment, two back to back after the row was written with its
inverse, read errors injected on one column of one read (its flag sets and the majority holds) and
on two columns in 7 and in 8 of the 15 reads (with 7 the majority holds, with 8 it flips, and the
mask bits set either way), and resets in the middle of an enrollment followed by a new one. Under
``lock`` it starts each of the four operations (refused, with no pin moved and no cell changed),
raises ``lock`` in the middle of an enrollment, of a write-back write and on the edge of a start,
checks that ``rdata`` and ``mask`` read zero after an enrollment and after a regeneration followed by
``lock``, and runs an ordinary operation right after ``lock`` falls. A second bench
(``tb/wadi_enroll_tb.sv``) enrolls every row twice with the timed model's cells flipping, once with
known-answer chances and once with ``model/flips_tt.txt``, and checks each mask and majority against
the bits that the model drew.

Using the timed model
---------------------

``model/wadi_macro.sv`` has the macro's pins and takes two files at run time: ``+wadi_params=FILE``
(the figures that ``benches/model.py`` writes as ``wadi.params`` in its run folder) and
``+wadi_bits=FILE`` (``model/fingerprint_CORNER.txt``, where cell (r, c) holds the bit of seed
16 r + c + 1 at that corner, written by ``make model-bits``). It refuses a missing or incomplete
file. A row reads X until it is written or regenerated, and any use that would upset the transistors
(the header released while the wordline is high, a read during float or discharge, a write with
BLGND high) leaves the affected cells X.

By default the model is noiseless, and every regeneration of row r gives line r of the fingerprint
file. With ``+wadi_flips=model/flips_CORNER.txt`` each cell of a regenerated row takes the other bit
with its own chance, given in parts per million in line r, entry c of that file, so an enrollment
shows the masks that device noise gives. The chances come from each cell's split and the noise
fitted on the noisy bench at that corner (``make identity-figures``; about 12 cells of 256 are
masked at tt). The draws come from ``$dist_uniform`` on the seed ``+wadi_flip_seed=N`` (default 1),
so the same seed and the same operations give the same bits. The model stops on a flip file that is
missing, short or garbled, or holds a number outside 0 to 1000000, and on a seed given without a
flip file. Benches can read the flips drawn for each cell from ``flips_drawn[r][c]``.

Lifetime
--------

While a cell holds a value, the load pMOS on its high node has its gate at 0 V and ages by NBTI,
which raises its threshold magnitude. A cell that keeps holding its own fingerprint bit weakens the
load that won, so ageing pushes it towards a flip. A cell that holds the inverse weakens the load
that lost, so its bit only grows firmer (Maes and van der Leest, "Countering the effects of silicon
aging on SRAM PUFs", HOST 2014).

We model the shift of the stressed load as a power law, dVth = A t^n. The kit publishes no NBTI
figure, so the estimate is a sweep and not a measured property of the kit: n of 0.16 and 0.25, and
a shift after ten years at 1.98 V and 85 C of 5, 10, 20 or 40 mV. The ageing bench
(``benches/ageing.py``) finds, for each seeded cell, the least shift of the load that wins at the
corner which turns the cell over, by halving in the fingerprint row with a source in series with
each load's gate of the seeded cell (its own copy of the extracted netlist, to 0.25 mV). A cell
aged by a shift beyond its critical shift has flipped.

.. image:: img/ageing.png

Within-class HD after ageing at 1.98 V and 85 C, against the bit enrolled at 1.8 V and 27 C, at
n = 0.25 (``make ageing``, 256 seeds at tt and ss, extracted cell and loads, folder ``build/ageing``):

.. list-table::
   :header-rows: 1

   * - Ten-year shift
     - Holding its own bit, tt: 1, 5, 10 years
     - Own bit, ss
     - Holding the inverse, tt and ss
   * - 5 mV
     - 5.9, 8.2, 10.5%
     - 5.5, 7.4, 10.5%
     - 0% at every age
   * - 10 mV
     - 12.1, 20.7, 26.6%
     - 11.3, 19.5, 27.3%
     - 0%
   * - 20 mV
     - 28.1, 39.8, 47.3%
     - 28.5, 41.0, 48.4%
     - 0%
   * - 40 mV
     - 53.5, 76.2, 84.0%
     - 52.3, 72.7, 81.6%
     - 0%

At n = 0.16 the one-year figures are higher (6.6% at tt for the 5 mV sweep point) and the
ten-year ones the same. The critical shift has a median of 21 mV at both corners, and its least
value is at the search's resolution, so any real ageing flips the most balanced cells of a die
that holds its own bits. Under the inverse the 6 cells of 256 whose ss bit already differs from the
enrolled one come back to it once the shift passes their critical shifts of 0.75 to 2.0 mV, and no
other cell moves.

Storage policy
~~~~~~~~~~~~~~

The macro must hold the inverse of its enrolled bits whenever the identity is not in use. After each
use (a reconstruction, which regenerates the rows), the controller writes every row with the
bitwise inverse of its enrolled (decoded) word, by ordinary writes:

#. Regenerate and read the rows (13 cycles each) and reconstruct the identity.
#. Decode, so that the enrolled bits of every stable cell are known.
#. Write row r with the inverse of its enrolled word, for r = 0 to 15 (2 cycles each, 32 cycles
   in all).

The inverse of the enrolled bits is written, not the inverse of the raw read. A few cells a die
still read the other bit at an extreme of supply or temperature, and writing back the inverse of
such a read would stress their enrolled winner, past offsets of about 1 mV, so they would flip for
good. Masked cells may take either value.

Rows that hold an identity are not general-purpose SRAM. The write-back leaves the inverse of the
enrolled bits in the array and a regeneration leaves the raw response there, so 16 ordinary reads
would give the identity away. The chip's secure logic therefore drives the sequencer's ``lock``
input. It holds ``lock`` low from a session's first regeneration to its last write-back, and during
the session it routes ``rdata``, ``valid`` and ``mask`` to the identity controller alone. Outside a
session ``lock`` is high, every start is refused, and ``rdata`` and ``mask`` read zero. ``lock``
never stops an operation under way, because an abort would drop the wordline, the header's gate and
the bitline ground on one edge (releasing the row while its wordline is still high) and would leave
regenerated rows without their write-back. A public identification use, which compares the raw 256
bits against a threshold as the low-and-low paper does, keeps no secret and can tie ``lock`` low.

Acceleration factors
~~~~~~~~~~~~~~~~~~~~

A stress test at a higher temperature and supply stands for a longer use. The thermal and voltage
acceleration factors are those of "Evaluation of 90nm 6T-SRAM as Physical Unclonable Function for
Secure Key Generation in Wireless Sensor Nodes" (section III.E), with its activation energy of 0.5 eV
and voltage exponent of 2.6 per volt:

    TAF = exp((Ea / k) (1 / T_use - 1 / T_stress)),   VAF = exp(gamma (V_stress - V_use))

with temperatures in kelvin. The time of use that a stress test stands for is TAF VAF times the
stress time. ``wadi.ageing.acceleration_factor(t_use_k, v_use, t_stress_k, v_stress)`` gives the
product, and refuses a temperature that looks like Celsius. For example, 1,000 hours at 125 C and
1.98 V stand for 5,090 hours (0.58 years) of use at 85 C and 1.98 V (TAF 5.09, VAF 1). The paper's
own case (40 C and 1.2 V in use, 80 C and 1.32 V in stress) gives 8.17, 1.37 and 11.2, which the unit
tests check.

Identity
--------

An identity is taken from the 256 cells by enrollment once, at 1.8 V and 27 C, and is reconstructed
on demand at any supply and temperature of the specification's range. Enrollment masks the cells that
noise can turn over, and a BCH code in the code-offset form corrects the few stable bits that still
come out wrong. The identity has 71 bits of entropy after what the public helper data gives away,
and the chance that a die fails to give it back bit for bit is at most 7.3e-7 at every corner.

Enrollment and reconstruction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Enrollment, once per die, with ``lock`` low:

#. Enroll each row (op 3). Each gives the majority of 15 regenerations on ``rdata`` and the columns
   that read both values on ``mask`` (16 x 195 = 3,120 cycles in all).
#. Pass the 16 majority words and masks to ``wadi.identity.enroll_votes``, which returns the
   identity and the helper data, and store the helper data.
#. Write each row with the inverse of its enrolled word (the storage policy above), then raise
   ``lock``.

Reconstruction, with ``lock`` low:

#. Regenerate and read each row (13 cycles a row), or take the majority of an odd number of
   regenerations.
#. Pass the words and the helper data to ``wadi.identity.reconstruct``, which applies the mask,
   decodes and compares the check, and gives the identity or a refusal.
#. Write back the inverse of the enrolled words and raise ``lock``.

The identity is the 193 enrolled bits that the code takes, and holds 71 bits of min-entropy. A key
of 64 bits is taken by hashing it.

Helper data
~~~~~~~~~~~

Enrollment takes exactly 15 regenerations of the array. A cell that reads both values is masked,
and the majority of the others is the enrolled bit. The code takes the first stable cells in cell
order (16 row + column), and the helper data (``wadi.identity``, with the BCH codes of galois) is a
short text file that holds the code, the mask, the code-offset bits of a repetition (where there is
one) and of each BCH block, and a 16-bit check, sealed by its length and a CRC-32. Reconstruction
regenerates once, or takes the majority of an odd number of regenerations, applies the mask,
decodes and compares the check.

The check is taken over the identity and every public line of the helper data, so a mask, code or
offset that was moved or altered is refused rather than decoded into a weaker identity. A block
that the decoder cannot correct and a failed check give the same refusal. The CRC-32 only guards
against damage, since anyone can compute it. Two integration requirements follow, because 65,536
tries of the 16-bit check take about 0.16 s of macro time:

#. The helper data must be stored where it cannot be rewritten, for example in one-time memory.
#. The identity controller must count refused reconstructions, keep the count across power-up,
   and stop after a small fixed number of them.

The file for the product code is 236 bytes of text. It holds the code (BCH(255, 163) with t = 12,
shortened by 62), the 256-bit mask, 92 parity offset bits, the 16-bit check and the seal.

Length and failure rate
~~~~~~~~~~~~~~~~~~~~~~~

The code is sized over dies, at the upper 95% bounds of the stable bits' error and of the mask rate,
with the stable-cell count that one die in a million falls below. A die with fewer stable cells than
the code takes counts as failed. The rates come from the fingerprint bench on 2,048 seeds a corner
with each cell's flip chance from its own split and the noise fitted on the noisy bench (``make
identity-figures``, extracted cell and loads, with each noise sigma at the upper end of its 95%
interval; the design notes give the runs). The 2,048-seed runs are on the core whose bitlines reach
the column periphery. The noisy runs that the sigmas are fitted on were made before that, when the
bitlines were 1.5 to 1.9% lighter.

.. list-table::
   :header-rows: 1

   * - Corner
     - Cells masked (bound)
     - Stable-bit error (bound)
     - Identity bits
     - Failure rate a die, fresh and after 10 years
   * - tt, 1.8 V, 27 C
     - 6.1% (6.99%)
     - 0.10% (0.33%)
     - 72.7
     - 1.5e-13
   * - ss, 1.62 V, -40 C
     - 8.9% (9.99%)
     - 0.59% (0.97%)
     - 71.1
     - 7.6e-8
   * - ff, 1.98 V, 85 C
     - 12.3% (13.56%)
     - 0% (0.17%)
     - 73.2
     - 7.3e-7

One code serves every corner, so the table's identity bits differ only through each corner's fraction
of ones, and the product counts 71.1. Every cell whose bit moves between 1.8 V, 27 C and the corner
was masked by enrollment. The figures after 10 years are bounded by the fresh ones, because under the
inverse-storage policy ageing only moves a stable cell towards its enrolled bit. The limit of 1e-6 a
die is met, and the goal of 1e-9 is not: it needs a stable-bit error bound under 0.49%. The
supply and temperature corners sf and fs were not run on 2,048 seeds.

Identification
~~~~~~~~~~~~~~

A public identification compares the raw 256 bits with a stored copy and accepts a Hamming distance
up to a threshold, as the low-and-low paper does (section IV). Over 8 dies of 256 seeds a corner,
the worst within-class distance is at ss: 9.6 bits mean and 3.0 sigma, a regeneration at the corner
against one at 1.8 V and 27 C, both with noise. Different dies are 129.6 bits apart with a sigma of
7.8 (252 pairs). The identification fail rate is the worse of false acceptance (the paper's false
detection rate) and false rejection (its false alarm rate), each from a normal fit, and the
threshold is the one that makes it least:

.. list-table::
   :header-rows: 1

   * - Source
     - Bits
     - Threshold
     - False acceptance
     - False rejection
     - Fail rate
   * - wadi-print at ss, 1.62 V, -40 C (``make identity-figures``, extracted cell and loads)
     - 256
     - 43
     - 4.0e-29
     - 6.4e-30
     - 4.0e-29
   * - low-and-low paper at 1.1 V or 100 C (its section IV)
     - 128
     - 18
     - 
     - 
     - 4.45e-19

Our figures rest on the tails of normal fits to 8,000 and 252 distances, so they say that the two
classes are far apart, and are not counted events.

Limitations
-----------

- Regenerating a row destroys its data.
- The bits are taken before any trim or error correction.
- The ageing figures rest on a swept threshold shift, not on a measured NBTI figure of the kit.
- The model's generation time follows each row's weakest cell, floored for cells within a few tens of nA
  of balance, and misses 15% on rows that hold a cell that close to balance (4 of 32 check seeds at ss).
- The dummy ring is not drawn.
- The identity meets 1e-6 a die with 71 bits but misses the goal of 1e-9, and its figures come from
  tt, ss and ff alone.
- The flip chances take a normal tail in each cell's split 1 ns after release, which under-predicted
  flips at its most likely sigma, so every figure takes the sigma's upper bound.
