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
| A3..A0 | | row address, changed only while WLEN and HDROFF are low |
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
a SAEN cycle.

## Results

Every figure below is from the schematic: ngspice on the hand-written blocks with estimated wire
loads, as run by `signoff run signoff/wadi.toml` (its report is `build/signoff/wadi/report.json`). No
block is drawn yet, so nothing here is from an extracted layout. Mismatch rows use the kit's mismatch
models with fixed seeds 1 to N, the same at every corner. Transient runs carry no device noise, so the
Hamming distance covers supply and temperature only.

| Row | Limit | tt | ss | ff | sf | fs |
| --- | --- | --- | --- | --- | --- | --- |
| Read bits unlike the settled cells, whole macro (2 seeds) | 0 | 0 | 0 | 0 | 0 | 0 |
| Within-class fractional HD, 256 seeds | at most 12% (stretch 6%) | 0 | 2.7% | 2.3% | 0.8% | 0.8% |
| Fraction of ones, 256 seeds | 0.40 to 0.60 | 0.512 | 0.504 | 0.492 | 0.500 | 0.512 |
| Generation time, ss at -40 C and 85 C (2 seeds) | at most 40 ns | | 4.7 ns (-40 C), 3.6 ns (85 C) | | | |
| Energy per generated and read bit (2 seeds) | at most 1 pJ | 0.33 pJ | | | | |
| Checkerboard bits in error, all 16 rows (2 seeds) | 0 | 0 | 0 | 0 | 0 | 0 |
| Read SNM at 1.62 V, mean minus 4 sigma, 200 cells (worse of 2 seeds) | at least 50 mV (stretch 80 mV) | 393 mV | 435 mV | 345 mV | 320 mV | 460 mV |

The timed model, the sequencer's own bench and its flow through OpenROAD are not built yet, so their
rows stand in `signoff/pending` and the verdict is SIGNOFF OPEN.

The benches are single-threaded. Measured CPU time for one run on one core (from `signoff sim` at the
corner named):

| Bench | What it simulates | One run |
| --- | --- | --- |
| macro | whole macro, one regeneration and read, 175 ns (tt) | 2.3 min |
| sram | whole macro, checkerboard written to and read from all rows, 1.14 us (tt) | 11 min |
| fingerprint | one row of 16 cells with their grounding pairs, at the corner and at 1.8 V, 27 C (ss) | 1.9 s |
| gentime | core and decoder, one regeneration, 100 ns (ss) | 1.4 min |
| snm | 200 cells in one DC sweep (tt) | 14 s |

The checkerboard bench is over the plan's 5 minutes a run, and a whole `signoff run` took 36 minutes
on 8 cores (204 CPU-minutes), over the 30-minute aim.

## Use

    make fingerprint    # regenerate row 5 on the whole circuit at typical (first seed), print its bits
    make test           # unit tests, then signoff on every configuration, then the pending list

`make` alone builds the generated netlists, the generated decks and the co-simulated logic from source.

The project needs `signoff`, the sign-off tool installed on these machines, as well as ngspice with
XSPICE and d_cosim, Icarus Verilog, Tcl and Python 3 with NumPy and pytest, and the SKY130 kit under
`$PDK_ROOT`. `signoff run` prints a verdict on its last line, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which `make test` prints.

## Layout of the project

| Folder | Contents |
| --- | --- |
| `cells/` | one block a file, hand-written SPICE, and `levels.tcl`, which types out `wadi_core` and `wadi_macro` |
| `benches/` | ngspice testbenches; `*.tcl` type out the regular ones beside their output |
| `benches/hdl/`, `benches/include/` | the logic that drives the whole-macro benches through d_cosim, and its pin buffers |
| `rtl/` | the sequencer |
| `wadi/` | Python: Hamming distance, fraction of ones and the bench measurements |
| `signoff/` | the sign-off configuration, its locked limits and the pending list |
| `tests/` | unit tests, with their inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | design review table and design notes |
