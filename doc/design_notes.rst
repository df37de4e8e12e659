Design notes
============

Each entry is a failure met while building wadi-print, with its cause and its fix.

Sense amplifier offset of 50 mV
-------------------------------

The first sense amplifier had an input-referred offset sigma of 50 mV at tt (schematic, 40 instances
with fixed seeds, in an offset deck run while the block was designed and not kept in the project). With both bitlines near VDD the input pair has little gain before the latch takes over, so
the minimum-size latch devices set the offset. The latch nMOS went to 1.0/0.50 um, the latch pMOS to
1.0/0.30 um and the input pair to 1.5/0.30 um, which brought the sigma to 21 to 23 mV at tt and ss
(same deck, schematic) for about 4 fF more on each bitline.

Offset bench read a 22 mV mean at ss
------------------------------------

SAEN was high for only 0.85 ns in the offset bench, too short for small inputs to resolve at ss and
-40 C. This was a bench fault. SAEN now stays high for 2.5 ns, and the mean fell to 4 mV (same
offset deck, schematic).

Timestep too small in the column bench
--------------------------------------

The column bench stopped with "timestep too small" where PCHB and SAEN switch on one edge. A 50 ps
largest step and gear integration got it through. The whole-macro benches feed every pin through a
kit buffer and have not met it.

Co-simulation hung on a 36-bit output port
------------------------------------------

With the checkerboard driver's 36 outputs on one port, ngspice hung at the first output change. The
Icarus link of d_cosim keeps each port in one 32-bit word. The driver now has two output ports
(pins, then errors and done), and the deck lists the same nodes in the same order.

Icarus counted ones wrongly
---------------------------

``$countones(x ^ y)`` returned 12 for an all-zero result in Icarus 13. The checkerboard driver counts
its bit errors with a loop.

Discharge measured at the wrong wordline pulse
----------------------------------------------

The first macro measurement took the end of the discharge at the first fall of WLEN after HDROFF
rose. The initialising write's WLEN falls on the same clock edge that raises HDROFF, about 30 ps
after it through the pin buffers, so every QB node counted as not discharged. The discharge is now
the first WLEN pulse that starts after HDROFF rises.

The read-margin bench found no cells
------------------------------------

signoff supplies only the cells that a deck instantiates by name, and the read-margin bench
instantiates the half-cell alone. ``wadi_half`` is listed as a cell of its own, read from the same
file as ``wadi_cell``, so the two halves keep one set of sizes.

Fingerprint split measure failed
--------------------------------

A ``.meas`` of ``v(x7.q,x7.qb)`` failed because only the two nodes are saved, and ngspice printed
nothing for it. Each node is measured on its own and the split is formed in the bench script, which
fails when any measure is missing.

Grounding fault not caught at first
-----------------------------------

With BLGND tied off in ``wadi_macro``, the macro bench counted 16 errors at both seeds, as it should,
but signoff refused the row because both seeds printed the same figures: every bit was stuck at 0,
and the analog figures were printed to four digits, where the mismatch no longer showed. The macro
figures are now printed to six significant digits, which separates the two seeds (1850.51 mV and
1850.69 mV of smallest bitline split in the fault's two tt runs under ``signoff run``, schematic).

Header fault drawn outside the models
-------------------------------------

The header fault was first written as ``l=150``, a length typed in nanometres. The layout script drew
it (151.5 um long), but ngspice refused the device: the longest pfet_01v8 bin of the kit's combined
models ends at l = 20.2 um, so the fault would have failed the generation-time row by a crash, which
is no catch. The fault is now ``l=15``, the length typed in hundredths of a micrometre. The header
then carries under 1 uA at ss, and the core alone took 296 to 308 ns to regenerate a row on the
schematic (``signoff sim signoff/wadi_core.toml gentime --corner ss --schematic --samples 2`` on a
patched copy) and 342 to 356 ns on the extracted core (the fault's run in ``signoff run
signoff/wadi_core.toml``). The generation-time bench runs for 600 ns, so the slow case still ends
inside its window and prints its figure. Magic's full rules also flag the long header (LU.3, its
drain more than 15 um from the n-well tap), but the fault is aimed at t_gen.

Cell symmetry read low with a floating node
-------------------------------------------

The first symmetry bench drove 1 A of AC current into Q with QB left floating, and read the extracted
cell as 2.1% unbalanced (6.23 fF on Q against 6.37 fF on QB), although the extracted wiring on the two
nodes agreed within 0.1% and the devices on them have equal sizes and diffusion areas. The kit's
transcapacitances are not reciprocal (the transfer from Q to QB was 5.28 Mohm, from QB to Q
5.81 Mohm), so a floating node loads Q and QB unequally. The bench now holds every node, the other
storage node included, and reads the current of a 1 V AC source on Q, then on QB. That gives 6.61 fF
and 6.63 fF, 0.24% apart (``signoff sim signoff/wadi_core.toml symmetry``, extracted cell).

Wordline still high at the start of the float
---------------------------------------------

The initialising write's wordline falls on the same clock edge that raises HDROFF and BLGND, so for
the decoder's delay the row's wordline is still high while its bitlines are pulled to ground. At ss
the row's QB nodes dip during the float cycle, the lowest to 141 mV (r5c6, seed 1) and the others
near 0.3 V, and at tt seed 1 to 364 mV (macro bench on the schematic core with its estimated wire
loads, one run each). The discharge cycle that follows grounds both nodes of every cell anyway, so
the dip is harmless, but it was a timing exception, and the timed model allowed it rather than
flagging it as misuse.

The sequencer now raises BLGND with the discharge cycle, a full cycle after the write's wordline
falls, and the float cycle only turns the header off. The model has no exception left: bitlines
grounded under any row's decoded wordline while its header is on spoil that row, and the
sequencer's bench fails on any such report outside its deliberate resets. The patch
``tests/cases/seq_blgnd_at_float.patch`` (a deliberate test bug that puts BLGND back in the float
cycle) makes the model report row 5 and the bench read one failure (``tests/test_model.py``).

Address changes as a write ends
-------------------------------

Operations now follow each other with no idle cycle, so after a write the next operation's address
appears on the same edge that lowers WEN and WLEN. The rule that A changes only while WLEN is low
then holds only up to the decoder's delay. The enable path through the decoder is two stages against
three or four for the address, so the old wordline falls before any other rises. No unselected
wordline rose above 9 mV at tt or 5 mV at ss (a checkerboard deck that also saved the 16 wordlines,
two seeds each, on the schematic core, not kept), and the checkerboard bench reads every row back
with no error at every corner.

Whole-macro decks and extracted storage nodes
---------------------------------------------

With the core drawn, the macro bench stopped on ``.ic syntax error`` for ``v(xmacro.xcore.xr0c0.q)``.
signoff renames a probe of an inner net only below a cell that it supplies, and the whole-macro decks
reach the core through the level ``wadi_macro``, which it does not list. The extraction is flat and
names the node ``xr0c0_q``, so these decks now name storage nodes that way, and ``wadi.post`` reads
such columns under their schematic names.

Crossings of the supply and temperature ranges
----------------------------------------------

Each block's shortest bench was run once at the crossings that the corners leave out, with
``make crossings`` (``signoff sim signoff/wadi.toml macro sram gentime snm`` on two seeds and
``fingerprint`` on 32 seeds, at each crossing's process, supply and temperature). The core, header,
grounding pair and cell are extracted, the decoder and column periphery schematic, and the read margin
is the schematic half-cell at the crossing's supply. Every row holds at every crossing.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Macro errors
     - Checkerboard errors
     - t_gen (ns)
     - Read SNM, mean - 4 sigma (mV)
     - HD, 32 seeds
     - Ones, 32 seeds
   * - ss, 1.62 V, 85 C
     - 0
     - 0
     - 4.26 to 4.61
     - 401
     - 0
     - 0.500
   * - ff, 1.62 V, 85 C
     - 0
     - 0
     - 2.99 to 3.03
     - 345
     - 0.031
     - 0.500
   * - fs, 1.62 V, -40 C (hardest write)
     - 0
     - 0
     - 3.40 to 4.23
     - 460
     - 0.031
     - 0.531
   * - sf, 1.98 V, -40 C
     - 0
     - 0
     - 3.45 to 3.65
     - 456
     - 0
     - 0.469

An earlier pass on the schematic core (``signoff sim signoff/wadi.toml fingerprint --corner sf --at
vdd=1.98 --at temp=-40 --samples 32``, before the core was drawn) found 4 flips in 32 seeds at
sf, 1.98 V, -40 C, a Hamming distance of 0.125 against the limit of 0.12. On 256 seeds the same
crossing gave 0.035 (same command with ``--samples 256``), so the 32-seed figure was the spread of a
small sample (one seed more or less moves it by 0.031), not a weakness of the cell, and nothing was
changed for it. The other three crossings on the schematic gave 0 to 0.0625 on 32 seeds.

Checkerboard bench slower on the extracted core
-----------------------------------------------

Back-to-back operations (80 cycles in place of 112) and KLU brought one checkerboard run to
4.1 CPU-minutes at tt on the schematic core, from 11 (``signoff sim signoff/wadi.toml sram --corner
tt``). On the extracted core the same run took 7.9 to 8.5 CPU-minutes, over the aim of 5. The
extracted core has 2,096 transistors where the schematic has 1,584, because each pull-down is drawn
as two fingers, and 6,700 capacitors, most of them couplings.

ngspice's statistics showed where the time went: 6,511 timepoints with 944 rejected and 24,605
Newton iterations, 70% of the transient in device evaluation, and about two thirds of the
timepoints in the restarts after clock and bridge edges. ngspice also lowers trtol from 7 to 1 for
the whole circuit once it holds an XSPICE device, and here those are only the bridges and the
co-simulated driver. The checkerboard deck now sets ``xtrtol`` back to 7, loosens ``chgtol`` to
1e-13 and takes a largest step of 5 ns between edges. One run then took 4.8 CPU-minutes at tt
(``signoff sim signoff/wadi.toml sram --corner tt --samples 2``, on a machine that other runs were
loading) with no bit in error at tt or ss and the checkerboard energy within 0.3% of the old deck's.
Adding ``reltol=2e-3`` gave 4.45 minutes but moved the write and read energies by 2 to 5% against a
run at ``reltol=1e-4``, so it was not kept. The macro deck keeps ngspice's settings: with trtol 7
one cell of seed 2 settles the other way (row word 31330 against 31328, which the run at
``reltol=1e-4`` also gives). With the decoder's wire loads added, the same cell settles the other way
at tt in the macro deck too (row word 23136; ``signoff sim signoff/wadi.toml macro --corner tt
--samples 2``), and the read still matches the cells. Gear integration (energy up 10%), ``bypass=1`` and ``minbreak`` were
tried and dropped.

Out of memory with both configurations side by side
---------------------------------------------------

The first CI run with both configurations started together ended SIGNOFF FAIL: four macro runs at ss
were killed by the kernel's out-of-memory handler (``ngspice: exit code -9``). One ngspice run of the
macro on the extracted core holds 2.7 GB and one run of the core alone 1.7 GB (maximum resident set
from ``/usr/bin/time -v``), mostly in the instances of the kit's device subcircuits, so eight macro
runs beside the core's configuration went past the machine's 24 GB. The macro's configuration now
runs on six cores and the core's on two.

That split left two cores idle for most of the run. The ``.ci/run`` on a clean clone of commit
99befe6 took 30.2 minutes on 8 cores (188 CPU-minutes), 10 seconds over the aim: the core's
configuration ended after 12.5 minutes, and the macro's ran on six cores for 28 (its runs add up to
161 CPU-minutes, the core's to about 25). The macro's configuration now takes seven cores and the
core's one, which at most holds seven macro runs and one core run, 20.6 GB. With that split the
``.ci/run`` on a clean clone of commit acecbf8 took 16.8 minutes on 8 cores (119 CPU-minutes) on
another machine of the same kind, and the kernel killed no run.

Fraction of ones on 2,048 seeds
-------------------------------

``make ones-bias`` ran the fingerprint bench at tt on the extracted cell and loads over 2,048 seeds
drawn apart from CI's (``signoff sim signoff/wadi.toml fingerprint --corner tt --samples 2048 --seed
20261224``, then ``python3 -m wadi.bias``). With each bitline on its own extracted load (BL 16.0 fF,
BLB 16.5 fF with the other rows' drains) it gave 0.4893 ones, with a 95% Wilson interval of 0.4676 to
0.5109. An earlier run with both bitlines on the larger load gave 0.4883 (0.4667 to 0.5099).

The point estimate is 0.011 below one half, within the 0.02 that the design targets, and the interval
holds 0.5, so these seeds show no systematic bias. The interval still reaches below 0.48, so they
cannot rule out a bias of up to 0.032 towards zeros. The known asymmetries are small: the extracted
cell's Q and QB agree within 0.24% (row cell_symmetry), the cell's only unsymmetric metal is the three
short links to its VDD and VSS rails, and BLB carries 4% more extracted capacitance than BL in the
core, which acts only through the access devices, off during the release.

Model's generation time short at ss on its first tail fit
---------------------------------------------------------

The timed model takes a row's generation time as the header charging VBC, the lag of an ordinary
cell behind it, and a tail of regeneration time constants for the row's most balanced cell. The
first model bench fitted the time constant to the slowest 8 of 64 cells (four rows of the
fingerprint circuit), and at ss, 1.62 V, -40 C gave 5.86 ns against 6.90 ns on the extracted core at
seed 1, 15.1% short of the transistors against the limit of 15 (seed 2 was 2.8% off; ``signoff sim
signoff/wadi.toml model --corner ss --samples 2``). With 128 cells (eight rows) and a fit over the
slowest 16 the same command gave 4.3% and 4.4%, and the other corners 0.2% to 6.1%. The 6.1% is
sf at seed 1, over the 5% that we aim for and within the limit of 15%.

The fit is the weak part. The time constant at ss came out at 0.47 and 0.45 ns on the two seeds with
64 cells, and at 0.48 and 0.73 ns with 128, and the core's own rows spread widely at ss: seeds 1 to 8
gave 5.15 to 7.15 ns (mean 6.07, sigma 0.78; ``signoff sim`` of the generation-time deck on the
extracted core). The model gives the mean row, so a row with an unusually balanced cell (seed 5's
took 7.15 ns) can be more than 15% slower than the model. Seeds 1 and 2, which CI runs, now fall
inside. Eight rows of the fingerprint circuit at the same corner gave a mean of 5.63 ns against the core's 6.07, a difference
within their spread (t of about 1.4), so the block rows and the core were not found to differ. The
model now follows each row's own cells, as the next two notes describe.

Cell imbalance read where the pull-downs count
----------------------------------------------

To let each row's generation time follow its own cells, the model bench reads every cell's
imbalance by DC analysis in the very core deck and seed that the model is compared with, on a copy
of the run's netlist to which only sources are added. A 0 V source tying Q to QB, with VBC at 0.75
VDD, was tried first. Its current agreed with the settled bit in only 111 of 128 cells of the row
deck (ss, seed 1), because at the tied point both nodes sit near the trip point, where the wide
pull-downs' mismatch counts. The bit is decided earlier, by the loads while both nodes are near
ground, and by the access devices' kick as the wordline falls at the isolate. The bench now takes
two operating points: both storage nodes of every cell held at 0 V with VBC at 0.75 VDD, where the
difference of the two load currents is read, and both nodes held at 50 mV with the wordline at VDD
and the loads off, where the access devices' difference is read. A fitted share of the second is
added to the first. That agreed with the settled bit in 254 of 256 cells of the row deck and 127 of
128 in the core (``signoff sim signoff/wadi.toml model --corner ss``), and the bench prints
``imbalance_sign_errors`` for row 5 against the core's settled bits.

Rows with a nearly balanced cell made the model slow
----------------------------------------------------

The row deck's 128 cells give a decision law, t = t1 + tau ln(1 nA / abs(I)), from the header's
release to the low node settling, with I the cell's imbalance current (this fitted with a residual
of 0.26 ns, against 0.41 ns for a lag behind VBC). A row's generation time is the later of VBC's
charge through the header plus an ordinary cell's lag behind it (both measured apart, in the header
deck and the row deck) and its weakest cell's decision plus the time the slowest cells take to reach
the band. With the pure logarithm, a cell within a few nA of balance made its row far too slow
(seed 7 at ss: 43% over the core). The law is now floored where it meets the mean decision of the
row deck's four most balanced cells. A floor over 2 or 8 cells left some of seeds 1 to 16 over 15%,
so the count of 4 was chosen on the same seeds as the run below, which is therefore no independent
check of it.

The model bench at ss, 1.62 V, -40 C on seeds 1 to 16 (``signoff sim signoff/wadi.toml model
--corner ss --samples 16``, model against the extracted core; outside CI) gave:

.. list-table::
   :header-rows: 1

   * - Seed
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
     - 9
     - 10
     - 11
     - 12
     - 13
     - 14
     - 15
     - 16
   * - Model (ns)
     - 6.80
     - 5.30
     - 6.38
     - 6.25
     - 6.47
     - 4.86
     - 6.79
     - 5.24
     - 5.00
     - 4.47
     - 5.20
     - 6.03
     - 5.99
     - 5.69
     - 6.48
     - 5.34
   * - Core (ns)
     - 6.90
     - 5.62
     - 6.69
     - 5.61
     - 7.15
     - 5.15
     - 6.19
     - 5.24
     - 5.20
     - 5.19
     - 5.22
     - 6.18
     - 5.68
     - 5.41
     - 6.60
     - 5.45
   * - Error (%)
     - 1.5
     - 5.6
     - 4.7
     - 11.6
     - 9.5
     - 5.7
     - 9.7
     - 0.1
     - 4.0
     - 13.8
     - 0.4
     - 2.4
     - 5.5
     - 5.3
     - 1.7
     - 2.1

Every seed meets the limit of 15%, and the fingerprint file's row and the model's rows agreed with
the transistors at every seed. Rows whose weakest cell lies within a few tens of nA of balance still
land anywhere from 5.8 to 7.6 ns, which the two DC terms cannot resolve, and each row's VBC adds
about 0.2 ns either way.

Model's generation time on seeds it was never fitted on
-------------------------------------------------------

The floor's count of four cells had been chosen on seeds 1 to 16 at ss, and CI runs seeds 1 and 2,
so the recorded table was no check of the model. The previous model bench was first run at ss on
seeds 1 to 48 (``signoff sim signoff/wadi.toml model --corner ss --samples 48 -j 3``, model against
the extracted core, outside CI). Seeds 1 to 16 repeated the recorded table. Of seeds 17 to 48, four
missed 15% (seed 28 by 23.3%, 41 by 16.9%, 42 by 17.4% and 45 by 15.9%), all with the model faster
than the core, and seeds 20, 23 and 33 were 10 to 14% slow, the kind of row reported before. The
run folders keep each deck's waveforms, and the waveforms of the row deck and of the core showed two
causes.

VBC's own rise. The model took VBC as an RC charge through the header's resistance into the row's
charge capacitance plus an ordinary cell's lag, 3.4 to 3.9 ns at ss. In the row deck VBC reaches
about 1.3 V within 1.5 ns and then creeps, held down by the cells still deciding and pulled down 30
to 50 mV by every late flip, so early cells settle only at 4.2 to 4.6 ns. The charge term was never
the later one. The finish also depends on when a cell decides: over seeds 1 to 16 a cell that
decides near 4 ns settles 0.77 ns later, and one that decides after 6 ns 0.36 to 0.40 ns later,
against the fixed 0.41 to 0.71 ns of the slowest eighth. Rows whose weakest cell lay above about
150 nA therefore came out 9 to 17% fast (seeds 10, 17, 21, 24, 37, 40 and 41). The model now takes
the soft maximum of the row's own settling time and the cell's decision plus its finish, with the
overlap of the two decaying shortfalls, and fits its three figures (t_settle, t_finish, t_recover)
to the settling times of the row deck's 128 cells at the run's corner and seed. Given the core's own
slowest decision, this law reproduces the core's row time within 2.5% on seeds 1 to 16, where the
fixed finish was within 5.0%. The header part of the block deck and the figures r_header_ohm,
c_row_f, v_start_v, t_follow_ns and vdd_v left the model. Removing that part changed the mismatch
draw of every later device in the block deck, so t_decoder at ss seed 1 went from 0.486 to 0.513 ns
and t_write from 0.151 to 0.131 ns.

Cells near balance. In the core, seed 20's cell 0 (load term 108.6 nA, access term -91 nA, 17.6 nA
together) and seed 33's cell 15 (-105 against 101 nA, 4.2 nA) split in the load's direction from 0.5
ns on, grew like cells of 70 to 100 nA and decided at 5.15 and 5.36 ns, where the law gave 6.1 and
6.3 ns. Seed 28's cell 6 (68.7 against -64 nA, 4.5 nA) stayed within 2 mV of balance for 2 ns and
decided at 7.81 ns, later than the floor allows. The access current stands for the split that the
wordline's fall leaves on the floating nodes, and it predicts the split read at the release in the
row deck with 760 to 890 uV rms of error against about 2.4 mV rms of split (seeds 1 to 4). The
fitted weight spread from -0.025 to -0.060 over seeds 1 to 16, while the ratio of the two terms read
from the row deck's splits 1 ns into the race spread only from -0.046 to -0.059 and did not follow
it (correlation -0.04). In a cell whose two terms cancel, either error is the whole answer. On seeds
1 to 16 only, four changes were tried: a third DC term (the loads with VBC held where the discharge leaves it, which
halves the error of the split at release to 390 to 430 uV), the access weight from the early splits,
the load term at 0.58 to 0.72 VDD, and the tie current at 0.75 to 1.0 VDD. Removing the coupling
capacitance between neighbouring cells of row 5 moved those cells' decisions by at most 0.15 ns, so
it is not the cause. With the new finish law none of the alternatives lowered the worst error over
seeds 1 to 16 (10.0% with the third term against 10.5% without it, in the same offline fit), so none
was taken, and the floor keeps its four cells. The waveforms of seeds 20, 28, 33 and 42 were read to
find these causes. Nothing was fitted or chosen on them or on any other seed above 16.

The recorded runs on the final code, model against the extracted core, outside CI:
``signoff sim signoff/wadi.toml model --corner ss --samples 48 -j 3`` (folder ``build/h3/model_ss48``),
``signoff sim signoff/wadi.toml model --corner ff,fs --samples 16 -j 3`` (``build/h3/model_fffs16``)
and ``signoff sim signoff/wadi.toml model --corner tt,ss,ff,sf,fs --samples 2 -j 3``
(``build/h3/model_ci``). The previous model's figures come from the first run above
(``build/h3/base_ss48``). Seeds 1 to 16 are the fitting seeds and 17 to 48 the check. A positive
error is a model slower than the core.

.. csv-table::
   :header: "Seed", "Model (ns)", "Core (ns)", "Error (%)", "Previous model (ns)", "Previous error (%)"

   1, 6.72, 6.90, -2.6, 6.80, -1.5
   2, 5.34, 5.62, -4.8, 5.30, -5.6
   3, 6.26, 6.69, -6.5, 6.38, -4.7
   4, 6.19, 5.60, +10.4, 6.25, +11.6
   5, 6.43, 7.15, -10.1, 6.47, -9.5
   6, 4.95, 5.15, -4.0, 4.86, -5.7
   7, 6.66, 6.19, +7.6, 6.79, +9.7
   8, 5.24, 5.24, +0.1, 5.24, +0.1
   9, 5.08, 5.20, -2.4, 5.00, -4.0
   10, 4.73, 5.19, -8.8, 4.47, -13.8
   11, 5.28, 5.22, +1.2, 5.20, -0.4
   12, 5.98, 6.18, -3.3, 6.03, -2.4
   13, 5.89, 5.68, +3.9, 5.99, +5.5
   14, 5.43, 5.41, +0.4, 5.69, +5.3
   15, 6.45, 6.60, -2.2, 6.48, -1.7
   16, 5.33, 5.45, -2.2, 5.33, -2.1
   17, 4.59, 4.88, -6.0, 4.35, -10.8
   18, 5.66, 5.58, +1.5, 5.76, +3.4
   19, 5.54, 5.44, +1.8, 5.63, +3.5
   20, 6.53, 5.84, +11.8, 6.59, +12.8
   21, 4.99, 5.47, -8.7, 4.96, -9.3
   22, 6.00, 6.99, -14.2, 6.07, -13.2
   23, 5.94, 5.45, +9.0, 6.01, +10.3
   24, 4.77, 5.12, -6.8, 4.59, -10.4
   25, 5.47, 5.56, -1.6, 5.66, +1.8
   26, 5.34, 5.62, -5.0, 5.36, -4.6
   27, 4.97, 5.23, -5.0, 4.85, -7.3
   28, 6.17, 8.17, -24.4, 6.27, -23.3
   29, 5.38, 5.99, -10.2, 5.43, -9.3
   30, 5.79, 6.37, -9.1, 5.80, -8.9
   31, 5.69, 6.32, -10.0, 5.78, -8.6
   32, 5.67, 6.56, -13.4, 5.89, -10.2
   33, 6.64, 5.88, +13.0, 6.68, +13.7
   34, 5.65, 5.71, -1.0, 5.66, -0.8
   35, 5.87, 6.39, -8.2, 6.15, -3.8
   36, 6.09, 7.24, -15.9, 6.24, -13.8
   37, 4.50, 4.78, -6.0, 4.16, -13.1
   38, 5.41, 5.24, +3.1, 5.38, +2.6
   39, 5.02, 5.43, -7.6, 4.96, -8.6
   40, 4.54, 4.62, -1.5, 4.13, -10.6
   41, 4.59, 4.75, -3.3, 3.94, -16.9
   42, 6.33, 7.73, -18.2, 6.39, -17.4
   43, 5.27, 5.48, -3.9, 5.22, -4.8
   44, 5.98, 5.82, +2.9, 6.05, +4.0
   45, 6.40, 7.54, -15.1, 6.34, -15.9
   46, 5.52, 5.62, -1.8, 5.51, -1.9
   47, 5.82, 6.36, -8.5, 5.97, -6.1
   48, 5.09, 5.43, -6.2, 5.13, -5.6

On the check seeds 28 of 32 rows met 15%, 9 passed 10% (14 before) and the rms error was 9.7%
(10.4% before). Seeds 28 (24.4%), 36 (15.9%), 42 (18.2%) and 45 (15.1%) miss, with the model faster
than the core. Each row holds a cell within 15 nA of balance by the DC terms (4.5, 9.7, 12.9 and
15.0 nA) that took 6.9 to 7.8 ns in the core, past the floor. The mean error is -5.3% over seeds 17
to 48 against -1.5% over seeds 1 to 16. The fingerprint file's rows and the model's rows agreed with
the transistors at every seed (model_fingerprint_file and model_fingerprint_rows 0).

.. csv-table::
   :header: "Seed", "ff model (ns)", "ff core (ns)", "ff error (%)", "fs model (ns)", "fs core (ns)", "fs error (%)"

   1, 2.31, 2.32, -0.3, 2.44, 2.48, -1.7
   2, 2.33, 2.28, +2.3, 2.50, 2.39, +4.4
   3, 2.27, 2.24, +1.6, 2.37, 2.35, +1.1
   4, 2.26, 2.24, +1.2, 2.38, 2.33, +2.1
   5, 2.29, 2.30, -0.1, 2.42, 2.43, -0.5
   6, 2.28, 2.27, +0.2, 2.39, 2.38, +0.2
   7, 2.29, 2.20, +4.0, 2.44, 2.29, +6.7
   8, 2.28, 2.21, +3.1, 2.38, 2.28, +4.2
   9, 2.29, 2.23, +2.7, 2.42, 2.30, +4.8
   10, 2.28, 2.26, +0.7, 2.43, 2.39, +1.6
   11, 2.29, 2.24, +2.2, 2.47, 2.36, +4.4
   12, 2.28, 2.24, +2.0, 2.39, 2.33, +2.5
   13, 2.29, 2.27, +0.6, 2.40, 2.38, +0.7
   14, 2.27, 2.23, +1.8, 2.38, 2.33, +1.9
   15, 2.37, 2.31, +2.3, 2.50, 2.50, +0.1
   16, 2.28, 2.23, +2.1, 2.40, 2.39, +0.7

.. csv-table::
   :header: "Corner", "Seed", "Model (ns)", "Core (ns)", "Error (%)"

   tt, 1, 3.09, 3.16, -1.9
   tt, 2, 3.18, 3.09, +2.9
   ss, 1, 6.72, 6.90, -2.6
   ss, 2, 5.34, 5.62, -4.8
   ff, 1, 2.31, 2.32, -0.3
   ff, 2, 2.33, 2.28, +2.3
   sf, 1, 4.10, 4.24, -3.1
   sf, 2, 4.35, 4.37, -0.5
   fs, 1, 2.44, 2.48, -1.7
   fs, 2, 2.50, 2.39, +4.4

The specification's 15% therefore holds on CI's seeds at every corner and at ff and fs on seeds 1 to
16, but not on four of the 32 check seeds at ss. Two recorded runs miss it there, the previous model
(``build/h3/base_ss48``) and this one (``build/h3/model_ss48``), and the offline trials above were
not recorded as whole runs, so this is not yet a row shown out of reach. The miss stands in
``signoff/pending`` under ``model-tgen-check-seeds`` with its figures. The remaining cause is the
resolution of the DC terms near balance, where the split at release is predicted to about a third
of its own spread.

Fingerprint files out of date after a bench change
--------------------------------------------------

The model bench now checks a whole row of the corner's fingerprint file per run (16 fingerprint runs
at that row's seeds). Its first run at fs found seed 11 unlike the file: the fingerprint bench's
bitlines had just gained the idle column periphery's 3.5 fF, and the files had been made before.
``make model-bits`` (``signoff sim signoff/wadi.toml fingerprint --corner tt,ss,ff,sf,fs --samples
256``, folder ``build/model-bits``) made them again. Against the old files 1, 0, 2, 1 and 6 bits
changed at tt, ss, ff, sf and fs, and the within-class distance became 0, 2.3, 0.4, 0.8 and 3.1%, with
0.461 to 0.484 ones (extracted cell and loads).

Model bench probes in a command bench
-------------------------------------

The model bench runs the core's generation-time deck itself, and ngspice stopped on ``.ic syntax
error``: signoff maps a schematic probe (``xcore.xr5c3.q``) to the extracted net only in the decks it
runs. The bench now writes the extracted names (``xcore.xr5c3_q``) into its copy of the deck.

The sequencer's bench runs without mismatch
-------------------------------------------

The sequencer's bench has no corner, and signoff then runs it with the mismatch models off. The block
decks that give the model its figures still run, but every cell of the row decks is then alike, so
the fitted regeneration time constant comes out as 0. The model takes 0 as a row with no tail and
refuses only a negative figure.

Flow failed under make -j
-------------------------

The flow bench passed under ``signoff sim`` but failed in CI with ``No rule to make target
2_1_floorplan.sdc`` before synthesis had run. CI starts both configurations from ``make -j 2``, and
the flow's own make inherited its job server through ``MAKEFLAGS`` and ran the flow's steps out of
order. The same script under ``make -j 2`` failed the same way by hand and passed once
``flow/flow.tcl`` cleared ``MAKEFLAGS``, ``MFLAGS``, ``MAKELEVEL`` and ``MAKEOVERRIDES`` before starting
the flow.

Ageing copy at zero shift turned one cell over
----------------------------------------------

``make ageing`` ran the ageing bench on seeds 1 to 256 at tt and ss (``signoff sim
signoff/wadi.toml ageing --corner tt,ss --samples 256``, folder ``build/ageing``, extracted cell and
loads). Its netlist copy puts a 0 V source in series with each load's gate of the seeded cell, and at
zero shift it must give back the fingerprint bench's bit. It did for 511 of the 512 runs. At tt seed
178 the copy settled to 1 where the fingerprint bench settles to 0. That cell's nodes are 6 mV apart
1 ns after release and its critical shift is the search's resolution of 0.25 mV, so the extra nodes
of the sources move the solver's path enough to tip it. The case stays in the record as a miss,
since no change to the copy removes a source, and the CI row ageing_zero_shift (seeds 1 to 8 at tt)
does not hold this seed.

The same run gives the within-class HD after ageing under both storage policies, in the datasheet's
lifetime section. Holding its own bit, the cell's critical shift (median 21 mV at tt and ss) is
passed by 10.5% of the cells after a 5 mV shift and by 84.0% (tt) after 40 mV. Holding the inverse,
no cell of either corner differs from its enrolled bit after any point of the sweep, because the 6
cells whose ss bit differed when fresh have critical shifts of 0.75 to 2.0 mV and come back.

Enrollment mode cost setup slack
--------------------------------

The first cut of the sequencer's enrollment mode (15 regenerations of a row with a ones count and a
disagreement flag per column) left 0.90 to 1.45 ns of setup slack at the slow corner between
synthesis runs, against 1.62 ns before. The 16-bit step counter's decrement and compare fed
``busy``, and the capture enable of about 110 flops was decoded from the next step, which pulled
the start logic into the same path. The sequencer now captures read data on the last sense cycle,
takes the present round count for ``busy`` and sizes the step counter to a regeneration's length
(4 bits). The flow then routed with no violation and 3.92 and 0.466 ns of setup and hold slack at
the slow corner and 6.83 and 0.150 ns at the fast one (``signoff sim signoff/wadi.toml flow``,
routed sequencer).

Helper data sized at the one-in-a-million die
---------------------------------------------

The plan counted about 100 identity bits from a BCH code with t = 18 on 246 stable cells at a 1.9%
bound on the stable bits' error. Sizing over dies takes the stable-cell count that one die in a
million falls below, which with a binomial mask count of mean 10 cells is 228, not 246, and the
16-bit check of the identity in the helper data (which refuses a block that the decoder corrects
into a wrong codeword) counts as leaked too. That leaves 65.7 bits at 1e-6 a die with BCH(255, 131)
shortened by 27, and no code meets the 1e-9 goal with 64 bits at that bound, nor 1e-6 at the 2.3%
of enrolling at one extreme and reconstructing at the other (``wadi.failure.size_code``, model of
the code only, at the plan's figures; measured figures are not made yet). Enrollment must therefore
stay at 1.8 V and 27 C. That sizing still took the mask rate at its point value, and the next two
entries correct it and the helper's check.

Gate-series noise moved the split at release
--------------------------------------------

The noisy fingerprint bench was planned with a seeded ``trrandom`` voltage in series with each gate
of the seeded cell, 4kT gamma / gm at its trip point, so that a device that is off injects nothing.
It failed its own check: the split of Q and QB at the release instant moved by 11 mV against the
1.3 mV (a tenth of the 13.3 mV offset sigma) allowed (seed 1, tt, 5 ps step, a hand run of an
earlier revision of ``benches/noisy.py``). The source moves the whole gate, and the pull-down's large
gate capacitance couples each held sample into the floating storage node, which is the very
integration the plan meant to avoid. The bench now injects each latch device's noise as a channel
current from drain to source, c (Id^2 + 1e-24)^(1/4) u, with u a unit ``trrandom`` source and c set
so that the density equals the device's own ``.noise`` density (4kT gamma gm) at the cell's
metastable point. The current follows the square root of the drain current, which keeps the density
right wherever gm / Id is constant, and a device that carries no current injects none. The split at
release then moved by 0.002 to 0.33 mV at every corner (``make noise-hd``). A current proportional to
Id instead reached four sigmas of its samples at ss with 10 ps steps and one run hung for 15 minutes.

Three more faults of the first noisy runs were mended. A sample that changed exactly on the
release's PULSE corner gave ``timestep too small``, so the samples now change half a step off the
edges. KLU stalled on the current-controlled sources, so the noisy deck uses the default solver.
``trrandom`` sets a breakpoint at every step to the end of the run, so each regeneration is paused
once the cell's split passes 0.3 V (at most 20 ns after release) and the sources are turned off; a
fixed 4 ns window had left one ss cell undecided at 5.9 mV.

The latch's regeneration time constant at the metastable point (``signoff sim signoff/wadi.toml
noise --corner tt,ss,ff,sf,fs --samples 2``, extracted cell) is 0.55 to 0.78 ns at tt, 84 ps at ff,
0.36 ns at fs, 1.2 ns at sf and 47 to 82 ns at ss, where 0.75 VDD is 1.215 V and the latch barely
regenerates, so the plan's figure of about 30 ps does not hold at any corner. The step is 20 ps, or
a fifth of the time constant where that is shorter, and every run checks it. The first ``make
noise-hd`` failed every ff run on that check, before the step adapted, and ff was run again at 10 ps
(``--at noise_step_ps=10``). At tt the split 1 ns after release spread alike at 5, 10 and 20 ps (12.4,
12.1 and 12.5 mV for seed 1 over 48 regenerations each). The same run failed sf seed 84 on a check
that the corner and 1.8 V, 27 C give sources to the same devices; the devices are now chosen by
their gate, and a rerun of that seed gave no flip. Flicker noise is left out.

kT/C sample left out of the noisy bench
--------------------------------------

In the discharge each storage node sits on its conducting access device at Vds = 0, and the
wordline's fall freezes a kT/C sample of its thermal noise on the floating node until the release.
The noisy bench's sources started 1 ns before the release and the access devices had none, so it
left out a term of about 1 mV on the split, the same order as the latch's own noise, and the bench's
own test forbade any such shift of the split at release.

The bench now puts one seeded charge pulse of sqrt(kT C) on Q and on QB, 0.5 ns after the wordline's
fall has ended, drawn from a seed of its own and scaled with the noise amplitude, so that zero
amplitude still gives the noiseless bit. The release-shift test runs with the sample off
(``--at noise_sample=0``). The sample's own test runs 90 short regenerations of the one-cell test
row that stop at the release and compares the split's spread with sqrt(2kT/C). It allows 22.5%,
three standard errors of a sample deviation over 90 draws, fixed before the run. It read 0.970 mV
against 0.964 mV (8.91 fF at 27 C) in 1.8 s (``tests/test_noisy.py``).

Two faults were met on the way. The capacitance was first taken where the noise sources are sized,
at the metastable point with Q and QB tied and VBC at 0.75 VDD. That gave 9.55 fF at tt seed 1,
where a known charge put on the floating node in the transient moved the split as 7.97 fF would,
because at the metastable point the pull-downs' inverted channels add about 1.5 fF that the frozen
node does not have. The sample would have been 20% high on the split. The capacitance is now taken
by the same tie admittance with Q, QB, VBC and the wordline at 0 V (8.02 fF). That operating point
floated at first, since junction leakage from the loads' wells settled the nodes at 0.111 V, so the
nodes are held at 0 V through a 1e6 H choke that is switched in for that analysis only. Note that
this departs from the plan's wording, which took C from the noise bench's metastable point.

Flicker noise at each corner
----------------------------

Flicker is frozen over an enrollment and differs between an enrollment and a later reconstruction,
so the mask cannot catch it. The noise bench now sweeps the tie current's density at the metastable
point from 1 nHz to 1 THz (four points a decade, ``.noise`` of 16 cells) and integrates its flicker
part from one over ten years up through the latch's weight 1/(1 + (2 pi f tau)^2), which integrates
white noise to S/(4 tau). It prints the share of the variance against the thermal share, and the
plan's 1/f formula 4 tau f_c ln(1/(2 pi tau f_low)) beside it (``signoff sim signoff/wadi.toml noise
--corner tt,ss,ff,sf,fs --samples 2``, folder ``build/h2/noise``, extracted cell):

.. list-table::
   :header-rows: 1

   * - Corner
     - tau
     - Flicker corner
     - Share, measured spectrum
     - Share, 1/f formula
     - Gate offset sigma a device
   * - tt
     - 0.63 to 0.64 ns
     - 1.18 to 1.27 MHz
     - 4.9%
     - 11.7 to 11.8%
     - 0.28 mV
   * - ss
     - 58.6 to 60.0 ns
     - 5.7 to 6.4 kHz
     - 2.9 to 3.0%
     - 4.7 to 4.9%
     - 0.19 mV
   * - ff
     - 83 to 84 ps
     - 8.6 to 8.8 MHz
     - 4.5%
     - 11.9%
     - 0.30 mV
   * - sf
     - 1.20 to 1.22 ns
     - 0.50 to 0.54 MHz
     - 4.3%
     - 9.4%
     - 0.28 mV
   * - fs
     - 363 to 371 ps
     - 3.2 to 3.5 MHz
     - 7.1%
     - 19.0 to 19.1%
     - 0.28 mV

The offset sigmas are medians over the 256 seeds of ``make noise-hd``. The plan expected flicker at
ss to be several times the thermal share, but it took tt's flicker corner with ss's tau. In weak
inversion tau f_c stays about constant, and the corner at ss is 6 kHz, so the share is 3%. The 1/f
formula reads 1.6 to 2.7 times the measured spectrum, because the tie's flicker falls as about
f^-0.85 near its corner (the nfet model's exponent is 0.84).

No corner passes a quarter of the thermal share, where the plan adds gate offsets. The noisy bench
adds them at every corner all the same, because they cost no simulation time and a threshold would
treat the cells of one corner unlike another's. Each latch device gets one seeded constant offset
in series with its gate, drawn once a regeneration from a seed of its own, with

    sigma^2 = integral from f_low of S_Id,fl(f) / gm^2 / (1 + (2 pi f tau)^2) df

where S_Id,fl is the device's drain flicker density at the metastable point (its thermal drain
density times the ratio of its ``1overf`` to its ``id`` contribution in ``.noise``). For a 1/f
density this gives K ln(1/(2 pi tau f_low)), and summed over the devices it gives back the 1/f
formula. At ss the transient decides 1 to 8 ns after the release, well before the metastable tau
of about 60 ns, and offsets sized with a 1 ns band would carry about 1.6 times the variance, about
2% more noise variance in all.

Flicker offsets moved the split at release
------------------------------------------

The offsets were first set from the start of each run. In the first whole ``make noise-hd`` on that
code, at fs seed 162, a regeneration whose kT/C sample should have moved the split at release by
+1.0 mV moved it by -5.3 mV. A rerun at a 10 ps step showed that the offsets themselves changed
nothing. They changed the solver's step sequence through the wordline's fall, and the fingerprint
deck's 0.25 ns largest step resolves that fall's charge injection only to a few mV. The offsets now
step on together with the kT/C sample, after the wordline is off. That run was dropped and the
flip-probability run that had started after it was stopped, and both were run again whole. With
the sample off and the offsets on, the split at release moves by 0.008 to 0.23 mV at the five
corners (4 seeds each, folder ``build/h2/shift``), and over all 2,560 regenerations of the final
``make noise-hd`` the split at release stays within 0.7 mV of the sample's own part.

The same step leaves the noiseless fingerprint bench a few mV of error in the split after the
wordline's fall: at fs seed 162 the split at release is 7.11 mV at the 0.25 ns step and 4.02 mV at
10 ps. That can decide a cell within a few mV of balance. The fingerprint bench is unchanged, and
the case is listed in ``signoff/pending`` (``fingerprint-step``).

Noise figures
-------------

``make noise-hd`` and ``make flip-prob`` were run again, whole, on the noise code of commit cdc37b1
(the earlier figures came from two revisions of the bench). Their recipes ran by hand with four jobs
(``signoff sim signoff/wadi.toml noisy --corner tt,ss,sf,fs --samples 256``, ``noisy --corner ff
--samples 256 --at noise_step_ps=10`` and ``noise --corner tt,ss,ff,sf,fs --samples 2``, folders
``build/noise-hd/noisy``, ``build/noise-hd/noisy_ff`` and ``build/noise-hd/noise``, log
``build/noise-hd.log``, extracted cell and loads) because the target's ``make all`` would have
rewritten files that other runs were using. No run failed. They took 145 CPU-minutes.

Each seed's figure is two noisy regenerations at the corner against one noisy one at 1.8 V and 27 C,
with channel noise, the kT/C sample and the flicker offsets, so it holds the corner's flips too:

.. list-table::
   :header-rows: 1

   * - Corner
     - HD with noise, 256 seeds
     - Before the sample and offsets
     - Latch estimate
   * - tt
     - 0.98% (5 of 512)
     - 0.98%
     - 3.4%
   * - ss
     - 1.95% (10)
     - 2.15%
     - 3.4%
   * - ff
     - 1.95% (10)
     - 1.37%
     - 5.2%
   * - sf
     - 0.59% (3)
     - 0.20% (255 seeds)
     - 3.7%
   * - fs
     - 2.73% (14)
     - 1.95%
     - 2.9%

Every corner meets the 6% target. The latch estimate takes the offsets from the tie currents of 256
extracted cells and the noise from the tie current's density at the metastable point:

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset sigma
     - Noise sigma
     - Estimated HD
   * - tt
     - 13.3 mV
     - 1.00 mV
     - 3.4%
   * - ss
     - 12.3 mV
     - 0.95 mV
     - 3.4%
   * - ff
     - 11.0 mV
     - 1.28 mV
     - 5.2%
   * - sf
     - 13.5 mV
     - 1.11 mV
     - 3.7%
   * - fs
     - 13.4 mV
     - 0.85 mV
     - 2.8%

The old half-cell estimate gave 0.39 mV and 1.3% at tt. ``make flip-prob`` regenerated 64 seeded
cells 16 times each (``signoff sim signoff/wadi.toml noisy --corner tt,ss --samples 64 --at
noise_runs=16`` and ``noise --corner tt,ss --samples 2``, then ``python3 -m wadi.flips``, folder
``build/flip-prob``, 53 CPU-minutes): the mean flip probability was 1.95% at tt and 0.78% at ss,
against 2.37% and 2.44% from the estimate, and the pair distance 2.16% and 1.22% against 3.35% and
3.45%. Only seeds 5 (9 of 16), 33 (8 of 16) and 61 (3 of 16) flipped at tt, and 11 (5 of 16) and
61 (3 of 16) at ss. The earlier run (before the sample and offsets) gave 1.76% and 0.59%. The
transient reads below the estimate, 1.2 times at tt and about 3 times at ss, because the decision
is taken while VBC rises, not at the static point of 0.75 VDD, and with so few flipping cells the
figure is uncertain.

CI time with the second phase's rows
------------------------------------

The ``.ci/run`` on a clean clone of commit 2329332 with an empty HOME took 26.3 minutes on 8 cores
(182 CPU-minutes) and ended SIGNOFF PASS in both configurations, against 19.2 minutes (136
CPU-minutes) for commit 1172656 on this machine. The macro's configuration spent 23.8 minutes in its
rows on seven cores and the core's 22 minutes on one, and no run was killed for memory (the largest
resident set was 2.7 GB). The new rows' own runs account for about 16 CPU-minutes: the noisy smoke
row about 8 (64 runs), the model's 16 fingerprint runs and DC imbalance runs about 5 over its 10
runs, the ageing row about 1.6, and the identity row and the helper data's tests (galois compiles its
fields on first use) under 1. The rest of the rise was not apportioned to benches, since signoff
keeps no CPU time per run. This leaves under 4 minutes of the 30-minute aim, so the drawn periphery
must find its time in the benches.

Helper data not bound to its check
----------------------------------

The identity's 16-bit check covered the identity alone. A mask rotated by one cell moves the used
cells beside masked ones, and the committed statistical die then decoded to the right identity with
18 corrections (exactly t) where the right mask needs 7, so a field error or two more would have
failed it (about 2.5% a reconstruction against 4.6e-7). The unit test that asked for a misplaced
mask to fail had been changed to expect the right identity. A helper file altered and resealed
with a new CRC parsed cleanly, and the two refusals ("more than t errors" and "fails the helper's
check") told whoever altered it which of the two happened.

The check is now taken over the identity and every public line of the helper data (code, mask,
repetition and parity), and a decoder failure and a failed check raise the same refusal. The
rotated mask is refused again, as are a parity bit flipped and a mask rotated in a resealed file,
although the decoder finds the enrolled identity through the flipped parity bit
(``tests/test_identity.py``). A 16-bit check can still be searched by whoever can rewrite the
helper data, so the datasheet asks for it to be kept in storage that cannot be rewritten and for
the identity controller to stop after a few refused reconstructions.

Code sized at the point value of the mask rate
----------------------------------------------

The code was sized at the upper 95% bound of the stable bits' error (1.9%, 27 of 1,966) but at the
point value of the mask rate (82 of 2,048 cells, 4.0%), and enrollment accepted 15 regenerations or
more, although more regenerations mask more cells than the rate was taken at. The sizing now takes
both rates at their bounds (``wadi.failure.bounded_stable``; 82 of 2,048 bounds at 4.79%), and
enrollment takes exactly 15 regenerations, in ``wadi.identity.enroll`` and in the sequencer's
ENROLL_COUNT.

At the bounds one die in a million has 225 stable cells, not 228, and no BCH code on them gives 64
bits at 1e-6 a die. BCH(255, 131) with t = 18, shortened to 225 cells, meets 1e-6 (9.5e-7) with
63.0 bits, and BCH(255, 139) with t = 15 gives 71.0 bits but fails 8.5e-6 of dies
(``wadi.failure.choose_code``, the code's model alone at the plan's figures). The CI row
identity_errors sizes the code this way, takes the nearest code (the 71-bit one) and prints
``target_met = 0``.

Three designs were compared by the largest bound of the stable bits' error at which each still
gives 64 bits at 1e-6 a die (``wadi.failure.largest_error``, 0.465 ones):

.. list-table::
   :header-rows: 1

   * - Design
     - Cells masked (bound)
     - Stable cells, one die in a million
     - Largest stable-bit error bound
   * - BCH alone, 15 regenerations at 1.8 V, 27 C
     - 82 of 2,048 (4.79%)
     - 225
     - 1.37%
   * - Repetition of 3 or 5 under BCH
     - 82 of 2,048
     - 225
     - none: error-free, the best gives 30 bits (3) and 1 bit (5), because the repetition gives away
       two thirds or four fifths of the cells
   * - BCH alone, 15 regenerations at 1.62 V and 15 at 1.98 V, 27 C
     - at most 114 of 2,048 (6.47%)
     - 218
     - 1.53%

The stricter mask's count adds to the 82 cells the ones that read another bit at the two supply
ends. On 256 seeds at tt and 27 C (``signoff sim signoff/wadi.toml fingerprint --corner tt --at
vdd=1.62 --samples 256`` and the same at 1.98 V, folders ``build/lead/fp_tt_1.62v`` and
``build/lead/fp_tt_1.98v``, extracted cell and loads) 4 cells did (seeds 5, 33, 71 and 178), which
scales to 32 of 2,048 if none of them were masked by noise anyway. Seeds 5 and 33 are two of the
three cells that flipped with noise in ``make flip-prob`` at tt, so the real rise is smaller. One
more cell (seed 120) read the same bit at both ends and the other at 1.8 V, which no supply mask
catches.

Repetition cannot serve 256 cells at all, and the stricter mask costs the code nothing, because the
jump of BCH(255, k) dimensions leaves room. It pays off only through the stable bits' error, which it
lowers by the cells that move with supply, and which the 2,048-seed measurement of the identity
figures has still to give. With the plan's 1.9% bound every design misses, and the entry
``helper-data`` of ``signoff/pending`` stands with these figures.

Lock on the sequencer's start path
----------------------------------

Adding ``lock`` to the start decision let synthesis move that decision ahead of the step counter's
decrement, so the worst setup path at the slow corner became start to ``busy``, and its slack fell
from 3.92 ns (a read data path) to 1.53 ns (``signoff sim signoff/wadi.toml flow``, routed sequencer,
and the same in the ``.ci/run`` of commit 20fd791). The path is met, and the RTL was left as it is.
The first bench cases for a refused start also raised ``lock`` again in the step that had dropped
it, so a sequencer that sampled ``lock`` one edge late still passed (a hand mutant of the RTL). Each
refused case now leaves ``lock`` low for one sampled edge, and every start the bench issues must
show ``busy`` at the next falling edge, so a start refused by mistake fails at once rather than
hanging the bench.

CI time with the repairs of the second phase
--------------------------------------------

The ``.ci/run`` on a clean clone of commit 20fd791 with an empty HOME took 21.8 minutes on 8 cores
(141 CPU-minutes), with a largest resident set of 2.7 GB, and ended SIGNOFF PASS in both
configurations (the macro's: spec 24 of 24, faults 4 of 4; the core's: DRC, LVS, extraction and its
rows). The new planted fault adds one sequencer bench run (about 40 CPU-seconds), the kT/C sample's
test about 2 seconds of the unit tests, and the flicker sweep about 15 CPU-seconds over the noise
bench's CI runs. The model bench's runs are about 14% shorter without the header's block deck. The
run of commit 2329332 took 26.3 minutes (182 CPU-minutes) on another machine of the same kind, so
the two times are not compared further.


Split noise fitted at its most likely sigma under-predicted flips
-----------------------------------------------------------------

The identity figures need each cell's chance to regenerate to the other bit. We take it as
P = Phi(-|s| / sigma), where s is the cell's noiseless split 1 ns after release (the fingerprint
bench's ``split_mv``) and sigma is the spread that noise gives that split at one condition, fitted
by maximum likelihood to the flips of the noisy bench (``wadi.enrolment.fit_sigma``). Each fit was
made on one set of seeds and checked on seeds it never saw, by the count of flips that it predicts
there. At the most likely sigma, four of the seven conditions saw more flips on the check seeds than
the 95% range of the prediction: tt 4 against 0 to 3, ff 17 against 2 to 11, ss at 1.8 V and 27 C 9
against 1 to 7, and ff at 1.8 V and 27 C 14 against 3 to 13. The flips on the check seeds include
cells 11 to 20 mV from balance at tt, which a normal tail in the split makes rarer than seen, so the
split 1 ns after release is a rough measure of a cell's imbalance. The figures therefore take each
sigma at the upper end of its 95% likelihood interval. There, every check holds, and fs over-predicts
(0 flips seen against 1 to 7). Fits and checks are listed in the next entry.

Identity figures on 2,048 seeds
-------------------------------

``make identity-figures`` ran the fingerprint bench on 2,048 seeds at tt, ss and ff (``signoff sim
signoff/wadi.toml fingerprint --corner tt,ss,ff --samples 2048 --seed 20261226``, folder
``build/identity/fingerprint``, extracted cell and loads). The noisy bench ran with 8 noisy
regenerations a seed on seeds 1 to 128 at ss and ff with 1.8 V and 27 C (``build/identity/noisy_nominal``),
and at ff (``build/identity/noisy_ff``, 10 ps steps). The sims were started by hand with the target's
commands and fewer cores, and its analysis steps were then run as written. The split noise was fitted
on those runs and on those of ``make flip-prob`` and ``make noise-hd``:

.. list-table::
   :header-rows: 1

   * - Condition
     - Fit seeds
     - Check seeds
     - Sigma, most likely (95% interval), mV
     - Check flips seen, predicted at the upper end
   * - tt
     - 1 to 64 (16 and 2 regenerations)
     - 65 to 256 (2)
     - 7.6 (4.8 to 12.6)
     - 4, 0 to 6
   * - ss
     - 1 to 64 (16 and 2)
     - 65 to 256 (2)
     - 8.7 (6.3 to 11.7)
     - 6, 3 to 12
   * - ff
     - 1 to 64 (8 and 2)
     - 65 to 128 (8), 65 to 256 (2)
     - 21.6 (13.9 to 35.6)
     - 17, 8 to 20
   * - sf
     - 1 to 128 (2)
     - 129 to 256 (2)
     - 8.7 (5.3 to 14.3)
     - 2, 1 to 8
   * - fs
     - 1 to 128 (2)
     - 129 to 256 (2)
     - 27.0 (16.4 to 46.2)
     - 0, 1 to 7
   * - ss at 1.8 V, 27 C
     - 1 to 64 (8)
     - 65 to 128 (8)
     - 7.8 (4.9 to 14.1)
     - 9, 5 to 15
   * - ff at 1.8 V, 27 C
     - 1 to 64 (8)
     - 65 to 128 (8)
     - 19.3 (13.5 to 27.5)
     - 14, 8 to 20

Each seed is enrolled by 15 regenerations at 1.8 V and 27 C, each drawn with its chance there, and
reconstructed once at the corner with its chance there, on top of its corner flip (one fixed draw,
seed 1, ``wadi.enrolment.enrol_and_reconstruct``). The sigmas were fitted on the noisy bench's own
noiseless split and are applied to the fingerprint bench's. On seeds 1 to 256 the two agree within
0.8 mV for cells within 40 mV of balance at tt, ss and sf, within 2.0 mV at fs and 4.6 mV at ff
(``make model-bits`` against ``make noise-hd``), well under each corner's sigma.

.. list-table::
   :header-rows: 1

   * - Corner
     - Masked of 2,048 (bound)
     - Stable bits in error (bound)
     - Corner flips, unmasked
     - Masked a die, 8 dies
   * - tt
     - 125 (7.05%)
     - 2 of 1,923 (0.33%)
     - 0
     - 12 to 21
   * - ss
     - 182 (9.99%)
     - 11 of 1,866 (0.97%)
     - 35, 0
     - 18 to 29
   * - ff
     - 253 (13.61%)
     - 0 of 1,795 (0.17%)
     - 32, 0
     - 24 to 38

Every cell whose bit moves at ss or ff reads both values in its 15 regenerations at 1.8 V and 27 C
and is masked, so the stable bits' error is noise alone. The fraction of ones is 0.502 at tt (1,028
of 2,048), and the end of its interval farthest from a half is 0.5255 (ss), 0.928 bits a cell.

One code serves every corner, sized at the worst bounds (0.97% from ss, 13.61% masked from ff, 0.5255
ones): BCH(255, 163) with t = 12, shortened by 62 to 193 cells, the count that one die in a million
falls below at ff. It leaves 71.1 bits after the code-offset's 92 bits of leak, the entropy shortfall
and the 16-bit check, and fails 1.6e-13 of dies at tt, 7.6e-8 at ss and 8.3e-7 at ff, where all of it
is dies with fewer than 193 stable cells. The 1e-6 limit is met at every corner with 64 bits or more,
with little room: the largest stable-bit error bound that still gives 64 bits at 1e-6 is 1.05%. The
1e-9 goal is missed (it needs a bound under 0.45%), and stays in ``signoff/pending``.

The figures after 10 years are the same as the fresh ones, as a bound. Under the inverse-storage
policy every shift moves a stable cell towards its enrolled bit, which lowers its flip chance, and a
cell whose corner bit differed comes back once the shift passes its critical shift (``make ageing``,
256 seeds at tt and ss: no cell differs after any point of the sweep). The drawn ageing is not
applied to the 2,048 seeds.

For identification with the raw 256 bits, each of the 8 dies of a corner (seeds 1 to 256, 257 to 512
and so on) was regenerated 1,000 times at the corner against a noisy regeneration at 1.8 V and 27 C.
The worst corner is ss, with a within-class distance of 9.56 bits mean and 2.96 sigma. The 252
distances between different dies (pairs from different seed sets over the three corners) have a
mean of 129.6 and a sigma of 7.49. The threshold of 44 bits gives a false acceptance of 1.6e-30 and a
false rejection of 1.3e-31 from normal fits of the two samples, as the low-and-low paper takes them,
and no counted error in either sample.

Model's enrollment in Icarus
----------------------------

The enrollment bench's first cut took one bit of a queue element indexed by variables
(``drawn[i][c]`` of a ``logic [15:0]`` queue), which Icarus 13 refuses with "Array index expressions
must be constant here". The bench now copies the element into a word and selects the bit from it.
Its known-answer flip file first put both cells that always flip on cells whose noiseless bit is 1,
so a 0 turned over was never tested. Reading the row against ``model/fingerprint_tt.txt`` showed it,
and the second cell went to column 10, a 0.

CI time with the identity's rows
--------------------------------

The ``.ci/run`` on a clean clone of commit c98d6d0 with an empty HOME took 30.0 minutes (30:00.9)
on 8 cores and 191 CPU-minutes, with a largest resident set of 2.7 GB, and ended SIGNOFF PASS in
both configurations (the macro's: spec 26 of 26, faults 4 of 4; the core's: DRC, LVS and
extraction 4 of 4 each, spec 3 of 3, faults 2 of 2). For its last eight minutes three other
workers' block simulations and layout checks ran on the same machine, up to six processes beside
CI's eight, so this time and its CPU time are not a measure of CI alone. What the commit adds to CI
is small: two enrollment runs of the sequencer's bench (about 1 s), about 6 s of unit tests, and one
more printed figure in the fingerprint bench. The quiet run of commit 20fd791 took 21.8 minutes
(141 CPU-minutes). CI is timed again on a quiet machine with the drawn periphery.

Column driver's write stack and crossing data lines
---------------------------------------------------

The first drawing of ``wadi_colpw`` put each write stack's two devices on one diffusion with a shared
middle contact. The data device's gate contact then landed 0.20 um from the enable gate's poly end
against the rule's 0.21, because the generator contacts both sides and its gate pad overhangs the
gate by 0.09 um. Each device now has its own diffusion, 0.27 um apart, joined in li. D drives the
BLB stack and DBAR the BL stack, and a straight poly link between the inverter's gates ran DBAR into
the pMOS gate contact. D now runs as a poly jog under the WEN rail to the nMOS gate on the centre
line, and DBAR goes up in li on the far side. Each generated pMOS carries its own n-well 0.5 um past
its diffusion, which stood 0.32 um above the block's well and left 0.3 um gaps (nwell.2a), so the
block's well now takes its top from the devices' own wells. The n-tap stops 0.315 um from the side
edges for the 0.18 um well enclosure, and Magic's via1 is drawn as its 0.26 um area rather than
the 0.15 um cut (hand DRC runs of the block while it was drawn).

Decoder's generator cells saved empty
-------------------------------------

The first decoder script defined a Tcl procedure named ``snap``, which is Magic's own command, and
the kit's device generator calls it to set and restore its snap mode. Every device cell was then
saved with its properties only, and DRC found hundreds of isolated contacts. The procedure was
renamed. The generator's pFET also carries its own n-well 0.31 um past its diffusion, not the
rule's 0.18, so n-to-p gaps sized on 0.18 failed diff/tap.9 and nwell.2a; they are now 0.65 um.
Magic checks spacing at corners as squares, so staggered gate contacts went 0.54 um apart, and
0.30 um metal 3 jogs against 0.33 um via pads left 0.015 um notches (met3.2) until the strips were
widened to 0.33 um. The core scripts still define a procedure named ``grid``, which shadows a Magic
command that no kit generator calls today.

Locked block rows run at typical alone
--------------------------------------

The locked rows of the drawn blocks (sense_errors, write_errors and decode_errors) give two samples
and no corners, and signoff runs such a row at typical only. The first whole run of the column
driver's configuration judged tt seeds 1 and 2 and nothing else. Each block's configuration now adds
a project row with the same figure and limit at every corner of its limits file, the column driver's
fs at 1.62 V and -40 C among them.

Decoder bench with the whole core as its load
---------------------------------------------

The decoder's bench first put the whole extracted core in its deck as the load of the wordlines and
header gates. That took 162 CPU-seconds and 2.05 GB a run for a wordline rise of 0.556 ns at tt. The
bench now loads each line with the extracted core's capacitance on it, keeping the couplings between
wordlines and to the header gates, and one device a line for the core's gates. It takes 20
CPU-seconds and 0.41 GB and gives 0.531 ns, 4% early, which the bench states (hand runs at tt).

Macro's via stacks lost their lower cut
---------------------------------------

The first assembly of ``wadi_macro`` stacked via1 and via2 at one point to bring BLGND and the column
controls up to metal 3. Magic replaced the via1 under the via2, and LVS found BLGND's 32 gates on a
net of their own (the flattened GDS had metal 1, metal 2 and via2 at the stack, and no via1). Its
via1 taps to the supply straps were drawn 0.23 um tall, under the 0.26 um that Magic needs to cut a
via, so every column block's n-well and VDD came out apart from VDD. The stack now steps via2 0.45 um
along a metal 2 bar, and the taps are 0.26 um tall (``signoff run signoff/wadi_macro.toml --only
drc,lvs``: DRC clean and LVS matched after both changes).

Sense amplifier's systematic offset from its wiring
---------------------------------------------------

The first drawing of ``wadi_sa`` interleaved each matched pair A B B A in one row. With mismatch off,
the extracted amplifier needed about 90 mV of split to decide at tt, against 1.5 mV for the
schematic. The internal enable SAENI ran beside the OUTM drains, and gave OUTM 0.43 fF of coupling
against 0.11 fF on OUTP. Adding and removing capacitors in the extracted netlist showed about 450 mV
of offset per fF of SAENI coupling difference and about 110 mV per fF of plain load difference
between the outputs. With A B B A the M fingers sit outside and the P fingers inside, so no wiring
meets both outputs alike. The amplifier is now drawn as its own mirror image with M and P exchanged
(M P M P fingers), SAENI climbs two mirrored spines, each crossing of DM and DP and of OUTM and OUTP
is made by the opposite net over a metal 2 jumper with a balancing stub on its twin, and VSS links
between the jumpers and spines act as shields. Intermediate drawings gave +31, -14 and +16 mV, and
the final one +5.0 mV at tt (bisection decks on the extracted block, run while it was drawn and not
kept). A first sense bench also placed the idle column driver from its schematic, which made
signoff judge the row on the schematic; the bench now puts a measured 1.9 fF on each line for it.
A Tcl procedure named ``port`` in the script replaced Magic's own ``port`` command, as ``snap`` did in
the decoder's; the label helper was renamed.

Bitlines brought down to the column periphery moved a fingerprint bit
----------------------------------------------------------------------

To meet the sense amplifiers under the core, each bitline now runs on metal 2 past its grounding
pair to the core's bottom edge. The extension adds 0.29 fF to BL and 0.39 fF to BLB of the
fingerprint bench's row (19.81 and 20.40 fF against 19.52 and 20.01 fF), and the ``.ci/run`` of
commit 997e8f1 found one bit of the model's fs fingerprint file that the bench no longer gave
(row model_fingerprint_file, fs seed 1). ``make model-bits`` was run again on the extended core and
its files, and the model's flip files made from the same runs, were committed in place of the old
ones. The noisy runs that the identity's flip chances are fitted on and the ageing runs were made on
the core before the extension (commit c98d6d0) and were not repeated; the 2,048-seed fingerprint
runs were (next entry). The heavier bitlines turned over the most balanced cells: the model's files changed in 2,
0, 2, 1 and 5 bits of 256 at tt, ss, ff, sf and fs. Those are the cells that enrollment masks, and
the identity's figures moved little (next entry).

CI time with the drawn periphery
--------------------------------

Two ``.ci/run`` runs on clean clones with an empty HOME, on a machine with nothing else running,
both over the aim of 30 minutes:

.. list-table::
   :header-rows: 1

   * - Commit
     - Wall time
     - CPU time
     - Verdicts
   * - 997e8f1
     - 38:19
     - 228 minutes
     - wadi.toml failed model_fingerprint_file at fs (entry above); the other five configurations passed
   * - 56935a7
     - 38:37
     - 226 minutes
     - all six SIGNOFF PASS

The macro's configuration ran with six cores, the core's with one, and the four new configurations
one after another on the eighth (``make signoff``), which holds at most 19.4 GB at once (``free``
sampled every 30 s). The core and the chain of new configurations were done after about 20 and 16
minutes, and the macro's configuration took the rest: 32 minutes of rows and 5 of planted faults.
It held about 186 CPU-minutes (the run's total less the other five configurations and the build),
against about 124 in the quiet run of commit 20fd791, when the periphery was schematic. Alone at tt,
two checkerboard and two regeneration runs on the extracted blocks took 802 CPU-seconds, about 8%
over the schematic periphery's, so most of the rise comes from running six whole-macro decks at once,
which slows each of them (a checkerboard run at tt took 6.3 minutes in CI). With 186 CPU-minutes it
cannot finish within 30 minutes on six cores. Seven cores would bring the peak near
the machine's 23 GB. The second run also tried listing the checkerboard's own row in a file included
ahead of the locked rows, to start its long runs first. signoff kept its order (regenerations, then
fingerprints, then the checkerboard), so that file was taken out again. The time must come from the
whole-macro decks themselves, for example fewer saved nodes or a looser step where a bench allows
it. Records: ``build/records/ci_997e8f1.log``, ``.time`` and ``.mem``, and the same for 56935a7.
A third run, of commit 7523d86 (the same configurations, the include file taken out), took 34:08
and 200 CPU-minutes with all six SIGNOFF PASS and a peak of 19.3 GB, so the two earlier times also
vary by several minutes between runs. The aim stays in ``signoff/pending`` with three recorded
attempts (``build/records/ci_7523d86.*`` for the third).

Identity figures on the extended core
-------------------------------------

The fingerprint bench's 2,048 seeds at tt, ss and ff were run again on the core whose bitlines reach
the column periphery (the same command and seed as ``make identity-figures``, folder
``build/identity/fingerprint``), with the sigmas fitted before (the noisy runs were not repeated).
Masked cells came to 124, 182 and 252 of 2,048 (bounds 6.99%, 9.99% and 13.56%), and stable bits in
error to 2 of 1,924, 11 of 1,866 and 0 of 1,796, so ss is unchanged and the code stays BCH(255, 163)
with t = 12 on 193 cells and 71.1 bits. It fails 1.5e-13, 7.6e-8 and 7.3e-7 of dies at tt, ss and
ff. The largest stable-bit error bound that still gives 64 bits is 1.09% at 1e-6 and 0.49% at 1e-9.
Identification at ss: within-class 9.56 bits mean and 2.96 sigma, between dies 129.6 and 7.77, and
at a threshold of 43 bits a false acceptance of 4.0e-29 and a false rejection of 6.4e-30 from the
normal fits. The previous run's output is kept as ``build/identity/figures_c98d6d0.txt``.
