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
    BLGND     ____------________________   bitlines grounded while the header is off
    SAEN      ________________________--   sense; Q captured at its end

P is the precharge, W the initialising write of zeros, F the float, D the discharge, I the
isolation cycle (the wordline is down a full cycle before the header's release), R the release and
A and S the read. Note that at the slow corner the decoder's delay lets the row's wordline stay high
for a fraction of a nanosecond after BLGND rises at the start of the float cycle. The discharge that
follows makes this harmless (see the design notes).

A write is a precharge cycle and a WEN and WLEN cycle. A read is a precharge cycle, a WLEN cycle and
a SAEN cycle. The sequencer takes a new start in the last cycle of an operation, so 16 writes and
16 reads take 80 cycles.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Active
     - Effect
   * - A3..A0
     - in
     -
     - row address; change it only while HDROFF is low and, up to the decoder's delay, while WLEN
       is low
   * - WLEN
     - in
     - high
     - wordline of row A
   * - HDROFF
     - in
     - high
     - header of row A off, so its VBC floats
   * - BLGND
     - in
     - high
     - every bitline pair grounded; only while HDROFF is high
   * - PCHB
     - in
     - low
     - every bitline pair precharged and equalised to VDD
   * - WEN
     - in
     - high
     - write drivers on: D = 1 stores a 1 (node Q, on the BL side, high); never with SAEN
   * - D15..D0
     - in
     -
     - write data, column i on D[i]
   * - SAEN
     - in
     - high
     - sense amplifiers resolve; Q = 1 when BL is above BLB
   * - Q15..Q0
     - out
     -
     - read data, held after SAEN falls
   * - VDD, VSS
     - supply
     -
     - 1.62 V to 1.98 V

Results
-------

Every figure below comes from ``signoff run`` on the two configurations: ``signoff/wadi.toml``
(the macro, with its drawn blocks simulated from their extraction) and ``signoff/wadi_core.toml``
(the drawn core alone, with DRC and LVS). Each cell gives the worst figure at that corner, and the
last column says what netlist it comes from. Mismatch rows use the kit's mismatch models with seeds
1 to N, the same at every corner. Transient runs carry no device noise, so the Hamming distance rows
cover supply and temperature only, and each corner's bits are compared with the same process at
1.8 V and 27 C (so tt, compared with itself, gives 0).

.. include:: results.rst

Fingerprint
~~~~~~~~~~~

.. image:: img/fingerprint_corners.png

The within-class Hamming distance stays far below the 12% limit because the pull-downs are wide
(2.2/0.30 um), so the loads' threshold spread sets the bit and moves little with supply and
temperature. The fraction of ones is near 0.47 at every corner. A larger draw of 2,048 seeds at tt
(``make ones-bias``) gives 0.489, with a 95% interval of 0.468 to 0.511.

.. image:: img/split.png

Device noise is estimated from ``.noise``, since the transient runs have none. The noise bench
takes the cell's decision as that of its two half-cells at their trip points with VBC at three
quarters of the supply. It measures the trip-point offset of 256 independently drawn cells in one
DC sweep, and one half-cell's output noise at its trip point, referred to its input through its
gain. The chance that two regenerations of one cell differ, averaged over the offset distribution,
is the noise part of the within-class distance (row noise_hd_estimate). At tt the offset sigma is
13.3 mV and the noise 0.39 mV, which gives 1.3%, and the five corners give 1.0% to 2.4%. This is
an estimate, not a simulation of the regeneration with noise, and it is not added to the
within-class rows.

Generation time and the timed model
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. image:: img/generation.png

Generation time runs from BCSW (the header's gate) falling through VDD/2 to the last entry of any of
the row's 32 nodes into the 10% band of the rail that it settles at. Most cells settle as soon as
VBC nears the supply. At the slow corner a cell with almost no mismatch regenerates slowly, and its
crowbar current holds VBC down for the whole row, so the time depends on the row's luckiest cell.
Rows of the extracted core at ss, 1.62 V and -40 C took 5.2 to 7.1 ns over seeds 1 to 8.

The timed model builds the generation time from three parts, each measured by block decks at the
run's corner and seed (``benches/model.py``):

.. math::

   t_{gen} = R_{hdr} C_{row} \ln\frac{V_{DD} - V_{start}}{0.1\,V_{DD}} + t_{follow}
             + \tau_{regen} \left(\ln\!\left(16\sqrt{2/\pi}\right) + \gamma - \ln\frac{1}{0.6745}\right)

The first term is the header charging the row's VBC from where the discharge left it, with the
header's resistance from the header alone charging the row's capacitance, and the row's capacitance
from the charge that the header gives eight rows of 16 extracted cells in their release.
The second is how far an ordinary cell trails that, and the third is the regeneration tail: a cell
with mismatch z (in sigmas) settles tau ln(1/|z|) after one with none, tau is fitted to the slowest
sixteenth of 128 cells, and the bracket is the mean over rows of ln(1/|z|) for the slowest of 16
cells against the median one. The model is therefore the mean row, and a row with an unusually
balanced cell is slower than the model says.

Read margin
~~~~~~~~~~~

.. image:: img/read_margin.png

Energy
~~~~~~

The macro's own supply, apart from the pin buffers, integrated over each operation on the extracted
core with the schematic periphery, in the same runs as the results table. The write and read figures
are the checkerboard bench's 16 writes and 16 reads divided by 16. Its deck takes looser time steps
than the macro bench's, which moved the checkerboard's energy at tt by 0.3% against the same deck at
ngspice's own settings (see the design notes).

.. list-table::
   :header-rows: 1

   * - Operation
     - Supply energy at tt
     - Bench
   * - Regeneration and read of one row (13 cycles)
     - 0.32 pJ a bit, 5.1 pJ a row
     - macro, seeds 1 and 2
   * - Write of one 16-bit word (2 cycles)
     - 2.7 pJ
     - sram, seeds 1 and 2
   * - Read of one 16-bit word (3 cycles)
     - 3.1 pJ
     - sram, seeds 1 and 2

Area
----

.. image:: img/layout_cell.png

.. image:: img/layout_core.png

The drawn cell is 6.68 um by 2.11 um on its pitch (14.1 um2), and the core, with its row headers on
the left and its grounding pairs below, is 109.8 um by 37.0 um (4,068 um2, signoff's
``wadi_core.area_um2``). The ring of dummy cells around the array is not drawn yet. The decoder,
the column periphery and the sense amplifiers are schematic only.

The sequencer
-------------

``rtl/wadi_seq.sv`` goes through the kit's stock OpenROAD flow on sky130hd at 100 MHz
(``flow/flow.tcl``) and is judged at the slow (ss, 1.60 V, -40 C) and fast (ff, 1.95 V, -40 C)
Liberty corners one at a time with a 5% derate. It routes with no violation on an 87 um square die,
with 1.62 ns of setup slack and 0.48 ns of hold slack at the slow corner and 6.52 ns and 0.15 ns at
the fast one (the parasitics are the platform's nominal extraction at both). Its own testbench runs it around the timed model
with a fixed-seed random order of regenerations, writes and reads, a start while busy and a reset
in the middle of a regeneration, and checks the pin protocol and every read word.

Using the timed model
---------------------

``model/wadi_macro.sv`` has the macro's pins and takes two files at run time: ``+wadi_params=FILE``
(the figures that ``benches/model.py`` writes as ``wadi.params`` in its run folder) and
``+wadi_bits=FILE`` (``model/fingerprint_CORNER.txt``, where cell (r, c) holds the bit of seed
16 r + c + 1 at that corner, written by ``make model-bits``). It refuses a missing or incomplete
file. A row reads X until it is written or regenerated, and any use that would upset the transistors
(the header released while the wordline is high, a read during float or discharge, a write with
BLGND high) leaves the affected cells X.

Limitations
-----------

- Regenerating a row destroys its data.
- The bits are taken before any trim or error correction.
- The Hamming distance rows cover supply and temperature only, and noise is an estimate.
- The model gives the mean row's generation time, and rows with an unusually balanced cell are slower.
- The dummy ring is not drawn.
