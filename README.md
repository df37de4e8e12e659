# wadi-print

wadi-print is a 256-bit SRAM fingerprint macro for SKY130. It is a 16 x 16 array of 6T cells that
works as ordinary SRAM, and whose rows can each regenerate a per-die identity on demand, with no power
cycle, by the low-and-low write (Okumura et al., "A 128-bit Chip Identification Generating Scheme
Exploiting SRAM Bitcells with Failure Rate of 4.45x10^-19", section III).

Each row has a pMOS header on its cell supply VBC, and each column has an nMOS pair that grounds both
bitlines. To regenerate a row we write it to zero, float its VBC, ground every bitline and raise the
wordline, so both storage nodes of every cell fall to ground. The wordline then drops and the header
turns back on. As VBC rises, the two load pMOS of each cell race, and the cell settles on its
mismatch. The loads are minimum-size pfet_01v8 and the pull-downs are wide, so the loads' threshold
spread decides the bit. The row is then read through the ordinary sense amplifiers, and the other 15
rows keep their data. Regenerating a row destroys the data it held.

The macro uses nfet_01v8 and pfet_01v8 only, from 1.62 V to 1.98 V and from -40 C to 85 C, and is
not trimmed.

## Block diagram

```
            A[3:0] WLEN HDROFF                    BLGND
                 |                                  |
         +-------v--------+   WL[15:0]   +---------v--------------------------+
 CLK --> | wadi_dec       |------------->| wadi_core                          |
 wadi_seq| 4-to-16, WL    |  BCSW[15:0]  |  16 x 16 wadi_cell                 |
         | and header     |------------->|  16 wadi_hdr (one per row, VBC)    |
         | drivers        |              |  16 wadi_blgnd (one per column)    |
         +----------------+              +---------+--------------------------+
                                                   | BL[15:0] BLB[15:0]
                              PCHB WEN D[15:0] --> 16 x wadi_colpw (precharge-equalise, write driver)
                                         SAEN  --> 16 x wadi_sa (latch-type sense amplifier)
                                                   |
                                                 Q[15:0]
```

| Pin | Active | Effect |
| --- | --- | --- |
| A3..A0 | | row address, changed only while HDROFF is low and, up to the decoder's delay, while WLEN is low |
| WLEN | high | wordline of row A |
| HDROFF | high | header of row A off, so its VBC floats |
| BLGND | high | every bitline pair grounded |
| PCHB | low | every bitline pair precharged and equalised to VDD |
| WEN | high | write drivers on: D = 1 stores a 1 (node Q, on the BL side, high) |
| SAEN | high | sense amplifiers resolve; Q = 1 when BL is above BLB, held after SAEN falls |

The sequencer `rtl/wadi_seq.sv` runs at 100 MHz. A regeneration takes 13 cycles:

| Phase | Pins | Cycles |
| --- | --- | --- |
| initialise | PCHB low, then WEN and WLEN with D = 0 | 2 |
| float | HDROFF | 1 |
| discharge | HDROFF, BLGND, WLEN | 1 |
| isolate | HDROFF, BLGND | 1 |
| release | none, PCHB low in the last cycle | 6 |
| read | WLEN, then SAEN (Q captured at its end) | 2 |

A write is a precharge cycle and a WEN and WLEN cycle. A read is a precharge cycle, a WLEN cycle and
a SAEN cycle. The sequencer takes a new start in the last cycle of an operation, so operations follow
each other with no idle cycle, and 16 writes and 16 reads take 80 cycles. Its `lock` input, driven
by the chip's secure logic, refuses every start while it is high and clears `rdata` and `mask`, so
that rows holding an identity cannot be read outside an identity session (see the datasheet's
storage policy).

## Results

The datasheet, `doc/datasheet.rst`, gives every row of the specification at every corner with its
limit, the netlist it comes from and the run that made it, with its plots, the energy of each
operation and the areas. In short, from the `.ci/run` on a clean clone of commit 56935a7:

| Row | Limit | Worst figure | Netlist |
| --- | --- | --- | --- |
| Whole macro regenerates row 5 and reads it: bits unlike the settled cells, other rows disturbed (2 seeds) | 0 | 0 at every corner | extracted core and periphery |
| Within-class fractional HD, 256 seeds, supply and temperature | at most 12% (stretch 6%) | 3.5% (fs) | extracted cell and loads |
| Within-class HD with device noise, 32 seeds, tt and ss (own row; 256 seeds at every corner in the datasheet) | at most 12% (target 6%) | 1.6% (ss) | extracted cell and loads, with channel noise, flicker offsets and the kT/C sample |
| Part of the HD that device noise adds, latch estimate from `.noise` | at most 12% (own row) | 5.2% (ff) | extracted cell |
| Fraction of ones, 256 seeds | 0.40 to 0.60 | 0.469 (tt) to 0.484 (ss) | extracted cell and loads |
| Generation time at ss, 1.62 V (2 seeds) | at most 40 ns | 6.9 ns (-40 C), 4.6 ns (85 C) | extracted core |
| Generation time through the decoder, every corner (own row) | at most 40 ns | 5.5 ns (ss) | extracted core and periphery |
| Energy per generated and read bit, regeneration from idle with the bitlines precharged (2 seeds) | at most 1 pJ | 0.41 pJ (tt); more after another operation, whose bitlines the regeneration's precharge also recharges | extracted core and periphery |
| Checkerboard bits in error, all 16 rows (2 seeds) | 0 | 0 at every corner | extracted core and periphery |
| Highest unselected wordline during the checkerboard (own row) | at most 10% of VDD | 1.3% (ff) | extracted core and periphery |
| Read SNM at 1.62 V, mean minus 4 sigma, 200 cells | at least 50 mV (stretch 80 mV) | 320 mV (sf) | schematic |
| Model's generation time against the extracted core, same corner and seed | at most 15% | 4.9% (ss) | model and extracted core |
| Model's fingerprint file (one whole row a run) and rows against the transistors | 0 (own rows) | 0 at every corner | model and extracted cell |
| Ageing bench's netlist copy at zero shift against the fingerprint bench, 8 seeds (own row) | 0 | 0 | extracted cell and loads |
| Identity bits in error after correction, committed statistical die (own row) | 0 | 0 | Python alone |
| Sequencer's testbench around the model, failed checks; unknown outputs after reset | 0; 0 | 0; 0 | RTL and model in Icarus |
| Enrollments of every row with the model's cells flipping, known-answer and tt chances: failed checks (own rows) | 0; 0 | 0; 0 | RTL and model in Icarus |
| Sequencer through ORFS on sky130hd at 100 MHz: violations; worst setup and hold slack, slow and fast, 5% derate | 0; at least 0 | 0; 1.53 and 0.46 ns slow, 6.18 and 0.15 ns fast | routed sequencer |
| C(Q) against C(QB) of the cell | within 1% (own row) | 0.24% | extracted cell |
| Sense amplifier alone: wrong or late decisions on a 100 mV split of either sign, tt, ss, ff (2 seeds) | 0 | 0 | extracted sense amplifier |
| Column driver alone: cells of a 16-cell column not written within 5 ns, tt, ss, ff and fs at 1.62 V, -40 C (2 seeds) | 0 | 0 | extracted driver, cells and grounding pair |
| Decoder alone: addresses whose WL or BCSW is late or whose unselected lines pass 10%, tt, ss, ff (2 seeds) | 0 | 0 | extracted decoder, the core's loads |
| Macro extracted whole from its assembled layout: regeneration and read errors, tt (2 seeds) | 0 | 0 | extracted macro |
| Core, decoder, sense amplifier, column driver and assembled macro: DRC (KLayout deck and Magic), LVS; the macro's LEF | clean, match; checked | clean, match; pass | drawn blocks |

The whole macro is drawn in Magic from the kit's device generators by the scripts in `layout/`: the
core (the 16 x 16 array with its row headers and column grounding pairs), the decoder, and a sense
amplifier and a precharge and write driver under each column, assembled by abutment into
`wadi_macro` (133.4 um by 57.3 um, 7,638 um2), whose LEF abstract `make` writes beside its GDS in
`build/layout/`. Every bench that simulates a block uses its extraction (capacitance only), and
`signoff/wadi_macro.toml` runs the regeneration on the macro extracted whole. The ring of dummy
cells around the array is not drawn. The read margin
is taken on the schematic half-cell, as the specification asks. Mismatch rows use the kit's mismatch
models with fixed seeds 1 to N, the same at every corner. ngspice's devices are silent in transient,
so the locked Hamming distance rows cover supply and temperature only, and each corner's bits are
compared with the same process at 1.8 V and 27 C (so at tt the distance is 0 by construction). The
noisy fingerprint bench adds seeded channel noise, flicker offsets and a kT/C sample to the seeded
cell in its own copy of the extracted netlist (row hd_within_noise), and the latch estimate from `.noise` stands beside it (row
noise_hd_estimate). The ageing estimate, the helper data and the sequencer's enrollment mode are
described in the datasheet.

The identity (datasheet, section Identity) is 71 bits, reconstructed bit for bit with a failure
rate of at most 7.3e-7 a die at tt, ss and ff (limit 1e-6, goal 1e-9), fresh and after 10 years
under the inverse-storage policy, from `make identity-figures` on 2,048 seeds a corner (extracted
cell and loads, with each cell's flip chance from its own split). Its code is BCH(255, 163) with
t = 12, from the BCH codes of the galois package. The raw 256 bits identify a die with a fail rate
of 4.0e-29 at a threshold of 43 bits (normal fits, worst corner ss).

The benches are single-threaded. Measured CPU time for one run on one core (from `signoff sim` at the
corner named, on the extracted core):

| Bench | What it simulates | One run |
| --- | --- | --- |
| macro | whole macro, one regeneration and read, 175 ns (tt) | 1.4 min |
| sram | whole macro, checkerboard written to and read from all rows back to back, 830 ns (tt) | 4.8 min |
| fingerprint | one row of 16 cells with their grounding pairs, at the corner and at 1.8 V, 27 C (tt) | 2.0 s |
| gentime | core alone, one row regenerated from driven BCSW and WL, 600 ns (ss) | 1.8 min |
| snm | 200 cells in one DC sweep (tt) | 12 s |
| symmetry | the cell's Q and QB capacitance, two small-signal runs | 1 s |
| model | block decks and DC imbalance runs for the model's figures, one row of the fingerprint file as 16 fingerprint cells, the model in Icarus, the core's generation time (ss) | 1.2 min |
| noise | the tie currents of 256 extracted cells in one operating point, the tie's `.noise` at the metastable point and its sweep for flicker (tt) | 12 s |
| noisy | the fingerprint row with noise on the seeded cell: sizing, one noiseless and three noisy regenerations (tt) | 8 s |
| ageing | the fingerprint row, then the seeded cell's critical load shift by ten halvings (tt) | 12 s |
| identity | enrollment and reconstruction of the committed statistical die, Python alone | 13 s |
| seq | block decks for the model's figures at tt, the sequencer's testbench and reset test in Icarus | 50 s |
| flow | the sequencer through ORFS on sky130hd, then timing at the slow and fast corners (two cores) | 2.5 min |

That whole `.ci/run`, all six configurations side by side, took 38.6 minutes on 8 cores (226
CPU-minutes) on a clean clone of commit 56935a7 with an empty HOME, and 34.1 minutes (200
CPU-minutes) for commit 7523d86, against the aim of 30, which it misses (`signoff/pending`, entry
ci-time; the design notes give the runs). Every configuration ended
SIGNOFF PASS. The per-run times above come from earlier machines except those of the noise, noisy,
model, ageing and identity benches, and run times differ by about a third between machines. The
macro and sram times were taken before the periphery was drawn. A regeneration on the macro
extracted whole (signoff/wadi_macro.toml) takes about 3 CPU-minutes at tt (356 CPU-seconds for two
runs, `/usr/bin/time`), and two checkerboard and two regeneration runs of signoff/wadi.toml on the
extracted blocks took 802 CPU-seconds together at tt.
`signoff/pending` holds the dummy ring, not built, CI's time, the identity's goal of 1e-9 a die
(1e-6 is met), the noisy runs behind the flip chances, not yet made again on the core whose
bitlines reach the column periphery, the flip chances' fit, which at
its most likely sigma under-predicts flips on unseen seeds, the model's generation time on four ss
seeds that CI does not run (15.1 to 24.4% against 15%), and
the fingerprint bench's time step near balance. The areas are in the datasheet: the cell is 14.1 um2 on its
pitch and the core 4,068 um2.

## Use

    make fingerprint    # regenerate row 5 on the whole circuit at typical (first seed), print its bits
    make test           # unit tests, then signoff on every configuration, then the pending list
    make crossings      # each block's shortest bench at the crossings of supply and temperature
    make ones-bias      # fraction of ones over 2,048 seeds drawn apart from CI's, with its interval
    make model-bits     # the timed model's fingerprint file of each corner, from the fingerprint bench
    make noise-hd       # within-class distance with device noise, 256 seeds at every corner
    make flip-prob      # flip probability of 64 cells regenerated 16 times with noise at tt and ss
    make ageing         # within-class distance after NBTI ageing under both storage policies
    make identity-figures  # the identity's figures on 2,048 seeds at tt, ss and ff, and the model's flip files
    make plots          # the datasheet's plots and results table from the last signoff runs

`make` alone builds the generated netlists, the generated decks, the co-simulated logic, the logic
testbenches, the drawn layouts and the macro's LEF abstract from source. Every target after `make test` runs outside CI. The
results of `make crossings`, `make ones-bias`, `make noise-hd`, `make flip-prob`, `make ageing` and
`make identity-figures` are recorded in `doc/design_notes.rst`, the files of `make model-bits` and
the flip files of `make identity-figures` are committed in `model/`,
and the output of `make plots` and the plot of `make ageing` in `doc/img/` and `doc/results.rst`.

The project needs `signoff`, the sign-off tool installed on these machines, as well as ngspice with
XSPICE and d_cosim, Icarus Verilog, Magic, Netgen and KLayout, Tcl, Python 3 with NumPy, pytest and
galois (whose BCH codes, encoder and decoder serve the helper data), OpenROAD-flow-scripts under
`$FLOW_HOME`, and the SKY130 kit under `$PDK_ROOT`. `make plots` and `make ageing` also need
matplotlib and KLayout's Python module. `signoff run` prints a verdict on its last line, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which `make test` prints.

## Layout of the project

| Folder | Contents |
| --- | --- |
| `cells/` | one block a file, hand-written SPICE, and `levels.tcl`, which types out `wadi_core` and `wadi_macro` |
| `layout/` | Magic Tcl scripts that draw `wadi_cell`, `wadi_hdr` and `wadi_blgnd` from the kit's device generators and tile them into `wadi_core` |
| `benches/` | ngspice testbenches; `*.tcl` type out the regular ones beside their output |
| `benches/hdl/`, `benches/include/` | the logic that drives the whole-macro benches through d_cosim, and its pin buffers |
| `rtl/` | the sequencer |
| `model/` | the timed SystemVerilog model and its fingerprint file for each corner |
| `tb/` | the sequencer's testbench and reset test, and the model's short bench |
| `flow/` | the sequencer's configuration and script for the stock OpenROAD flow |
| `wadi/` | Python: Hamming distance, fraction of ones and the bench measurements |
| `signoff/` | the sign-off configurations (`wadi.toml` for the macro, `wadi_core.toml` for the drawn core), their locked limits and the pending list |
| `tests/` | unit tests, with their inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | datasheet (with `plots.py`, which makes its plots and results table), design review table and design notes |
