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

The sequencer `rtl/wadi_seq.sv` runs at 100 MHz. A regeneration takes 14 cycles:

| Phase | Pins | Cycles |
| --- | --- | --- |
| initialise | PCHB low, then WEN and WLEN with D = 0 | 2 |
| float | HDROFF, BLGND | 1 |
| discharge | HDROFF, BLGND, WLEN | 1 |
| isolate | HDROFF, BLGND | 1 |
| release | none, PCHB low in the last cycle | 6 |
| read | WLEN, then SAEN (Q captured at its end) | 2 |

A write is a precharge cycle and a WEN and WLEN cycle. A read is a precharge cycle, a WLEN cycle and
a SAEN cycle. The sequencer takes a new start in the last cycle of an operation, so operations follow
each other with no idle cycle, and 16 writes and 16 reads take 80 cycles.

## Results

The core (the 16 x 16 array with its row headers and column grounding pairs) is drawn in Magic from
the kit's device generators by the scripts in `layout/`, and every bench below that simulates a cell,
a header, a grounding pair or the core uses their extraction (capacitance only). The decoder, the
column periphery and the sense amplifiers are still schematic, with estimated wire loads. The read
margin is taken on the schematic half-cell, as the specification asks. Figures come from
`signoff run signoff/wadi.toml` and `signoff run signoff/wadi_core.toml` (reports in
`build/signoff/wadi/report.json` and `build/signoff/wadi_core/report.json`), as run by `.ci/run` on a
clean clone of commit 0c40800. Mismatch rows use the kit's mismatch models with fixed seeds 1 to N, the same
at every corner. Transient runs carry no device noise, so the Hamming distance covers supply and
temperature only. Each corner's bits are compared with the same process at 1.8 V and 27 C, so at tt,
which is itself 1.8 V and 27 C, the bits are compared with themselves and the distance is 0 by
construction.

| Row | Limit | Netlist | tt | ss | ff | sf | fs |
| --- | --- | --- | --- | --- | --- | --- | --- |
| Read bits unlike the settled cells, other rows disturbed, whole macro (2 seeds) | 0 | extracted core, schematic periphery | 0 | 0 | 0 | 0 | 0 |
| Within-class fractional HD, 256 seeds | at most 12% (stretch 6%) | extracted cell and loads | 0 (tt against itself) | 2.3% | 0.8% | 0.4% | 2.0% |
| Fraction of ones, 256 seeds | 0.40 to 0.60 | extracted cell and loads | 0.465 | 0.484 | 0.473 | 0.473 | 0.477 |
| Generation time, ss at -40 C and 85 C (2 seeds) | at most 40 ns | extracted core | | 6.9 ns (-40 C), 4.6 ns (85 C) | | | |
| Energy per generated and read bit (2 seeds) | at most 1 pJ | extracted core, schematic periphery | 0.32 pJ | | | | |
| Checkerboard bits in error, all 16 rows (2 seeds) | 0 | extracted core, schematic periphery | 0 | 0 | 0 | 0 | 0 |
| Read SNM at 1.62 V, mean minus 4 sigma, 200 cells (worse of 2 seeds) | at least 50 mV (stretch 80 mV) | schematic | 393 mV | 435 mV | 345 mV | 320 mV | 460 mV |
| C(Q) against C(QB) of the cell, all nodes held at 0 V | within 1% | extracted cell | 0.24% | | | | |

The drawn cell is 6.68 um by 2.11 um on its pitch (14.1 um2; signoff's `wadi_cell.area_um2` of
15.97 um2 includes the n-well's overhang), and the core is 109.8 um by 37.0 um, 4,068 um2
(`wadi_core.area_um2`). The ring of dummy cells around the array is not drawn yet. The timed model,
the sequencer's own bench and its flow through OpenROAD are not built yet either, so their rows stand
in `signoff/pending` and the verdict of `signoff/wadi.toml` is SIGNOFF OPEN. `signoff/wadi_core.toml`
ends SIGNOFF PASS.

The benches are single-threaded. Measured CPU time for one run on one core (from `signoff sim` at the
corner named, on the extracted core):

| Bench | What it simulates | One run |
| --- | --- | --- |
| macro | whole macro, one regeneration and read, 175 ns (tt) | 1.4 min |
| sram | whole macro, checkerboard written to and read from all rows back to back, 830 ns (tt) | 8.5 min |
| fingerprint | one row of 16 cells with their grounding pairs, at the corner and at 1.8 V, 27 C (tt) | 2.0 s |
| gentime | core alone, one row regenerated from driven BCSW and WL, 600 ns (ss) | 1.8 min |
| snm | 200 cells in one DC sweep (tt) | 12 s |
| symmetry | the cell's Q and QB capacitance, two small-signal runs | 1 s |

The checkerboard bench is over the plan's 5 minutes a run. On the schematic core it took 4.1 minutes,
and the extracted core has 2,096 transistors against 1,584 (each pull-down is drawn as two fingers)
and 6,700 extracted capacitors. That whole `.ci/run`, both configurations side by side,
took 31 minutes on 8 cores (169 CPU-minutes), a minute over the 30-minute aim.

## Use

    make fingerprint    # regenerate row 5 on the whole circuit at typical (first seed), print its bits
    make test           # unit tests, then signoff on every configuration, then the pending list
    make crossings      # each block's shortest bench at the crossings of supply and temperature
    make ones-bias      # fraction of ones over 2,048 seeds drawn apart from CI's, with its interval

`make` alone builds the generated netlists, the generated decks, the co-simulated logic and the
drawn layouts from source. The last two targets run outside CI, and their results are recorded in
`doc/design_notes.rst`.

The project needs `signoff`, the sign-off tool installed on these machines, as well as ngspice with
XSPICE and d_cosim, Icarus Verilog, Magic, Netgen and KLayout, Tcl and Python 3 with NumPy and
pytest, and the SKY130 kit under `$PDK_ROOT`. `signoff run` prints a verdict on its last line, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which `make test` prints.

## Layout of the project

| Folder | Contents |
| --- | --- |
| `cells/` | one block a file, hand-written SPICE, and `levels.tcl`, which types out `wadi_core` and `wadi_macro` |
| `layout/` | Magic Tcl scripts that draw `wadi_cell`, `wadi_hdr` and `wadi_blgnd` from the kit's device generators and tile them into `wadi_core` |
| `benches/` | ngspice testbenches; `*.tcl` type out the regular ones beside their output |
| `benches/hdl/`, `benches/include/` | the logic that drives the whole-macro benches through d_cosim, and its pin buffers |
| `rtl/` | the sequencer |
| `wadi/` | Python: Hamming distance, fraction of ones and the bench measurements |
| `signoff/` | the sign-off configurations (`wadi.toml` for the macro, `wadi_core.toml` for the drawn core), their locked limits and the pending list |
| `tests/` | unit tests, with their inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | design review table and design notes |
