Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification, the plan,
the locked limits and the tool notes. They worked by reading and hand arithmetic. Each row below is a
failing case they showed, what the plan does about it now, and the test or run that covers it. A
second reading of the plan added the next two rows. A review of the landed macro and of the second
phase's plan, by reading and hand arithmetic, added the next thirteen. A review of the noise,
lifetime, model and identity work, by reading, three small ``.noise`` runs and runs of the model and
noisy benches on seeds that CI does not run, added the next thirteen. A report on the energy
table added the last.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - Generation time read literally is zero: after the discharge every node already sits within
       10% of ground when the header turns on (ss, -40 C).
     - serious
     - t_gen runs from BCSW falling through VDD/2 to the last entry of any of the row's 32 nodes into
       the band of the rail it settles at. A node that rises and falls back counts from its return.
     - ``tests/test_gentime.py`` (a node that rises and falls back), row t_gen.
   * - The header width does not set generation time: a minimum header fills the 110 fC of a
       release in 3 to 6 ns at ss, so a width slip never moves t_gen near 40 ns.
     - serious
     - Expected t_gen is set by the cells' regeneration: 6.9 ns at ss and -40 C on the extracted
       core (``signoff run signoff/wadi_core.toml``). The planted header fault is its length in the
       wrong unit, ``l=15`` for 0.15 um, which the layout script draws too.
     - Row t_gen in both configurations, and the ``[[fault]]`` header_length_unit
       (``tests/faults/hdr_length.patch``), which fails t_gen on the extracted core (342 to 356 ns
       in the fault's run under ``signoff run signoff/wadi_core.toml``). The model moves with the
       transistors: with the patch on a copy, ``signoff sim signoff/wadi.toml model --corner ss
       --samples 2`` gave a model generation time of 354.8 and 355.4 ns against 355.2 and 356.4 ns
       on the extracted core (0.5% at most). The same run also misses the model's fingerprint rows,
       because the sequencer's six release cycles end long before such a row settles.
   * - A fault that drops a grounding device is never caught: BL is already at 0 V after the
       initialising write, and the rerun costs 1,280 runs.
     - serious
     - The first circuit fault swaps BL and BLB at one sense amplifier in ``wadi_macro``.
     - The ``[[fault]]`` entry ``tests/faults/sa_swap.patch``, failing function_tt.
   * - A cell mirrored about its vertical axis shorts Q to QB where the cross-couple crosses the axis,
       and a strap leaves about 4% capacitance imbalance and a fraction of ones near 0.65.
     - serious
     - The cell is two half-cells turned 180 degrees about its centre; extracted C(Q) and C(QB) must
       agree within 1%.
     - Row cell_symmetry of ``signoff/wadi_core.toml`` (0.24% on the extracted cell), the
       ``[[fault]]`` cell_mirrored (a half-cell mirrored, failing lvs), and row ones_fraction on the
       extracted cells.
   * - The skewed corners are named the other way round in this kit, so the hardest write is fs at
       1.62 V and -40 C, which no CI corner holds.
     - serious
     - The write driver and the cell are sized at fs, 1.62 V, -40 C. That case joins the crossing
       runs of the macro and sram benches.
     - ``make crossings``, recorded in the design notes.
   * - CI time is over the 30-minute aim (about 327 CPU-minutes counted at the plan's ceilings).
     - serious
     - A budget of about 210 CPU-minutes: a fingerprint seed from ``.ic``, the checkerboard, the
       model in 3 minutes, faults aimed at short rows.
     - The measured times per run in the README. The ``.ci/run`` on a clean clone of commit
       0c40800 took 31 minutes on 8 cores (169 CPU-minutes), one minute over the aim. With the
       model, sequencer and flow benches added and the checkerboard deck's time steps loosened, the
       ``.ci/run`` on a clean clone of commit 99befe6 took 30.2 minutes on 8 cores (188
       CPU-minutes), ten seconds over. With the macro's sign-off on seven cores and the core's on
       one, commit acecbf8 took 16.8 minutes (119 CPU-minutes) on another machine of the same kind:
       met, with little room on the earlier one.
   * - With their bitlines left high, the other 15 cells of the row in the fingerprint bench are read
       when WL rises, hold VBC near 1 V, and the seeded cell's bit comes from another mechanism.
     - minor
     - Every cell of the bench's row has its own grounding pair and bitline load, driven as in the
       macro.
     - ``benches/fingerprint.cir``, read for this table.
   * - A 0.45 to 0.55 band for the fraction of ones lies inside the seed noise (sigma 0.031 for 256
       unbiased bits).
     - minor
     - The target is a systematic bias within 0.02, checked on a larger seed set outside CI.
     - ``make ones-bias`` (2,048 seeds apart from CI's), recorded in the design notes.
   * - The core area target of the plan was already spent by 18 x 18 slots, headers and pairs.
     - minor
     - Target 4,500 um2.
     - The drawn core is 4,068 um2 without the dummy ring (signoff's ``wadi_core.area_um2``). The
       ring is not drawn yet and stands in ``signoff/pending``.
   * - A minimum nfet_01v8 has 55 mV of threshold sigma against 21 mV for a minimum pfet_01v8, so the
       decision is not chiefly the loads unless the pull-downs are wide.
     - minor
     - Pull-down 2.2/0.30 um: 0.66 um2 of gate, about 10 mV of threshold sigma when the measured
       spread of a 0.42/0.30 device is scaled by area, against the load's 21 mV. The access
       device stays minimum, which gives a cell ratio of 2.6.
     - Rows hd_within and snm_read.
   * - The core's kind-analog configuration would have no locked limits of its own.
     - minor
     - Its limits file was locked when the core's drawing started.
     - ``signoff/wadi_core.toml`` includes it, and ``signoff lock`` passes.
   * - The whole-circuit function row passes when the low-and-low write does nothing: with BLGND
       misconnected, the row keeps its zeros and the read matches them.
     - serious
     - The macro bench adds to fp_errors every storage node of the regenerated row still above 10% of
       VDD at the end of the discharge.
     - ``wadi.post.macro_figures`` and its test, row function_tt.
   * - The model has no source for its fingerprint bits, so a model that returns the typical bits at
       every corner passes model_tgen and logic_bench.
     - serious
     - The model reads ``model/fingerprint_CORNER.txt`` (the fingerprint bench's bit of seed
       16 r + c + 1 at that corner, written by ``make model-bits``) and refuses a missing or
       incomplete file. At every run the model bench simulates the fingerprint cell of its own seed
       at its corner against the file, and compares every row that the model regenerates and reads
       with the file. The files of ss, ff, sf and fs differ from the typical one in 7, 2, 2 and 5
       bits.
     - Rows model_fingerprint_file and model_fingerprint_rows of ``signoff/wadi.toml``, and
       ``tests/test_model.py``, where the model run with the typical file differs from every other
       corner's file.
   * - model_tgen's margin depends on which seeds CI runs: the model gave every row the mean row's
       time, and at ss seeds 1 to 8 of the core spread from 5.15 to 7.15 ns, so four of the six
       seeds that CI does not run sat at 10.2 to 13.9%.
     - serious
     - Each row's time follows its own cells: the model bench reads every cell's imbalance by DC
       analysis of a copy of the very core deck and seed, with sources added only, and applies a
       decision law fitted on the row deck's 128 cells. The header's charge and an ordinary cell's
       lag are measured apart, each in its own deck.
     - The model bench (row model_tgen). Seeds 1 to 16 at ss chose the floor and are no check of
       it; the runs at ss on seeds 17 to 48 and at ff and fs on seeds 1 to 16, none of them fitted
       on, are recorded in the design notes (see the row on tuning seeds below).
   * - The model's fingerprint file was hardly checked: one cell a run, and model_row_errors compared
       the model with the very file it loads.
     - serious
     - Each run checks a whole row of the corner's file, 16 fingerprint runs at seeds 16 r + 1 to
       16 r + 16, with r from the run's seed.
     - Row model_fingerprint_file. Its first run found the fs file out of date after a bench change
       (design notes).
   * - The decoder and the schematic core carried no wire loads, and the fingerprint bitlines left
       out the column periphery.
     - minor
     - Floorplan estimates on the decoder's enable, predecode, WL and BCSW lines; a simulation
       schematic of the core with its line loads, which ``cells/levels.tcl`` types out beside the bare
       schematic that the core's LVS needs; 3.5 fF of idle column periphery on each fingerprint
       bitline, from small-signal runs of one wadi_colpw and one wadi_sa. The estimates read 10 to 26%
       below the extracted core's lines.
     - ``cells/wadi_dec.spice``, ``cells/wadi_core_wired.spice`` and ``benches/fingerprint.py``, read
       for this table; a ``--schematic`` fingerprint run reads the estimated loads.
   * - The initialising write's wordline overlapped grounded bitlines for the decoder's delay (QB
       dipped to 141 mV at ss), and the model allowed it.
     - minor
     - BLGND rises with the discharge cycle. The model's exemption became a strict check.
     - The sequencer's bench (row logic_bench), and ``tests/test_model.py`` with the deliberate test
       bug ``tests/cases/seq_blgnd_at_float.patch``, which the model reports.
   * - Generation time was taken only from a core driven through fixed resistors.
     - minor
     - The macro bench also times the regenerated row from its BCSW as the real decoder drives it.
     - Project row t_gen_decoder of ``signoff/wadi.toml`` at every corner (40 ns).
   * - The sense-amplifier deck of the model drove its bitlines from ideal sources, and nothing held
       the unselected wordlines during the checkerboard.
     - minor
     - The model's sense deck drives BL and BLB through 50 kohm onto the column's load. The sram bench
       prints the highest unselected wordline.
     - ``benches/model.py``, read for this table; project row wl_unselected (10% of VDD).
   * - No HD row held device noise, and tt compared a noiseless run with itself, so it read 0 whatever
       the noise.
     - serious
     - A noisy fingerprint bench with seeded noise on the seeded cell in its own netlist copy, and
       different noise seeds for the corner and for 1.8 V, 27 C.
     - Project row hd_within_noise (tt and ss, 32 seeds) in CI; ``make noise-hd`` on 256 seeds at
       every corner, recorded in the datasheet.
   * - Current noise sources on Q and QB would measure themselves: both nodes float on 6.6 fF in the
       isolate window and integrate the held samples by 10 to 30 mV.
     - serious
     - The noise is a channel current that scales with the square root of each device's drain
       current, so a device that carries none injects nothing. This departs from the plan's
       gate-series voltage source (design notes).
     - ``tests/test_noisy.py``: at zero amplitude the bit is the noiseless one, and with the noise on
       the split at release moves by under a tenth of the offset sigma.
   * - The ``.noise`` estimate was a static half-cell's, two to three times too low for a latch, and
       a coarse source step would pass only part of the band.
     - serious
     - A latch estimate from the tie current's density at the metastable point; the source step at
       most a fifth of the regeneration time constant, checked in every run.
     - Row noise_hd_estimate; ``tests/test_noisy.py`` (the held source's density against its
       ``.noise`` figure); ``make flip-prob``, recorded.
   * - A seed does not name the same cell in two decks, so an ageing or noise copy built from another
       deck would age or shake a third cell.
     - serious
     - Every per-cell figure is taken in the deck it is compared with: the noise, ageing and model
       copies add sources to the very netlist of the run, and nothing else.
     - Row ageing_zero_shift (8 seeds at tt), the zero-amplitude test of the noisy bench, and the
       model bench's ``imbalance_sign_errors``.
   * - The identity's failure rate from 256 seeds was optimistic: over dies Binomial(246, 1.37%) at
       t = 10 fails 6.8e-4 of the time.
     - serious
     - Binomial over dies at the upper 95% bound of the pooled error, sized at the one-in-a-million
       mask count, with one-die figures labelled so.
     - ``wadi/failure.py`` and ``tests/test_identity.py`` (6.76e-4 worked by hand); ``make
       identity-figures`` on 2,048 seeds at tt, ss and ff, recorded in the design notes (7.3e-7 a
       die at worst, with 71.1 bits).
   * - The noisy and identity runs would blow the CPU budget (640 CPU-minutes at R = 15).
     - serious
     - CI runs the smoke row only; flip probabilities, ageing and the full noise figure are make
       targets.
     - The clean-clone CI time in the design notes.
   * - Writing back the inverse of a raw read ages the few unstable cells the wrong way.
     - minor
     - The write-back stores the inverse of the enrolled, decoded bits.
     - ``make ageing`` ages each cell by the bit it was enrolled with; the datasheet's lifetime
       section.
   * - The identity could be read through ordinary reads: the write-back leaves the inverse of the
       enrolled bits in the array and a regeneration the raw response, so 16 reads give every used
       bit, and the mask is public.
     - serious
     - A ``lock`` input on the sequencer, sampled with ``start`` only: a start under lock is refused
       and moves no pin. The secure logic holds it low for a session alone.
     - The sequencer's bench (row logic_bench): each of the four operations started under lock gives
       no ``valid``, moves no pin and changes no cell; the datasheet's storage policy.
   * - The helper data was not bound to its check: a mask rotated by one cell decoded the committed
       die with 18 corrections (t) against 7, a tampered helper resealed with a new CRC parsed, and
       the two refusals told which of them happened.
     - serious
     - The check is taken over the identity and every public line of the helper data, and a decoder
       failure and a failed check give one refusal.
     - ``tests/test_identity.py``: the rotated mask refused again, a flipped parity bit and a rotated
       mask in resealed files refused, one refusal for both failures.
   * - The code was sized at the point value of the mask rate (82 of 2,048, 4.0%, bound 4.8%), and
       enrollment accepted more regenerations than the rate was taken at.
     - serious
     - Both rates at their upper bounds; exactly 15 regenerations in ``wadi.identity.enroll`` and in
       ENROLL_COUNT; BCH alone, repetition under BCH and a two-supply mask compared.
     - ``tests/test_identity.py`` (bounds, the nearest code, the largest error worked by hand); the
       comparison in the design notes; ``helper-data`` in ``signoff/pending`` (no code gives 64
       bits at 1e-6 at the bounds).
   * - The enrollment bench could not catch a wrong vote threshold: every case gave each column 0, 1,
       14 or 15 ones.
     - serious
     - Cases with 7 and with 8 of the 15 reads of two columns in error (the majority holds, then
       flips, and the mask bits set).
     - Row logic_bench and the ``[[fault]]`` sequencer_vote_threshold
       (``tests/faults/seq_vote_threshold.patch``, ``>`` for ``>=``), which it fails twice.
   * - The noisy bench left out the kT/C sample that the wordline's fall freezes on each storage node
       (about 1.1 mV on the split), and its test forbade it.
     - serious
     - One seeded charge sample of sqrt(kT C) on each storage node after the wordline is off, scaled
       with the noise amplitude, with C taken at 0 V.
     - ``tests/test_noisy.py`` (zero amplitude, the release shift with the sample off, 90 short runs
       against sqrt(2kT/C)); ``make noise-hd`` and ``make flip-prob`` run again whole (design
       notes).
   * - model_tgen was checked on the seeds that tuned its floor: a draw of other seeds at ss reached
       15.1%.
     - serious
     - The row time is now the soft maximum of VBC's recovery and the weakest cell's settling, fitted
       per run, which removed the shortfall of rows without a balanced cell. Rows with a cell within
       15 nA of balance still miss.
     - Recorded runs at ss on seeds 17 to 48 and at ff and fs on seeds 1 to 16 (design notes); four
       ss seeds over 15% stand in ``signoff/pending`` (``model-tgen-check-seeds``).
   * - The datasheet gave the replaced mean-row model.
     - minor
     - The per-row law that ``model/wadi_macro.sv`` computes, with each term's source.
     - The datasheet, read at the next review.
   * - The datasheet's latch estimate was written sigma^2 = S tau/(4 C^2) against the code's
       S tau/C^2, and named the trip-point offset.
     - minor
     - Formula and the tie-current offset corrected.
     - The datasheet, read at the next review.
   * - The lock left the last results readable: ``rdata`` and ``mask`` held the last raw row or
       enrolled majority for as long as lock was high.
     - serious
     - ``rdata`` and ``mask`` are cleared from the first edge that samples lock high and read zero
       while it stays high.
     - The sequencer's bench: both read zero after an enrollment and after a regeneration followed by
       lock.
   * - A lock that aborted an operation would drop WL, HDROFF and BLGND on one edge and leave
       regenerated rows without their write-back.
     - serious
     - Lock is sampled with ``start`` only, and an accepted operation runs to its end.
     - The sequencer's bench: lock rising in the middle of an enrollment, of a write-back write and
       on the edge of a start.
   * - Flicker noise was thought several times the thermal share at ss and is frozen over an
       enrollment, so the mask cannot catch it.
     - serious
     - The share is measured at each corner from ``.noise`` and the latch's tau: 2.9 to 7.1%, below a
       quarter everywhere (the expected ss figure took tt's flicker corner). The noisy bench adds a
       seeded gate offset a latch device at every corner all the same.
     - The noise bench's ``flicker_share`` (table in the design notes); ``make noise-hd`` with the
       offsets.
   * - A 16-bit check can be searched by whoever can rewrite the helper file (65,536 tries in about
       0.16 s of macro time).
     - serious
     - Integration requirements: the helper data in storage that cannot be rewritten, and a count of
       refused reconstructions, kept across power-up, that stops the controller.
     - The datasheet's helper data section.
   * - The kT/C sample would break the noisy bench's standing checks: the release-shift bound, the
       noiseless bit at zero amplitude, and a 3-run spread test that cannot judge it.
     - serious
     - The release-shift check runs with the sample off, the sample scales with the amplitude, and
       its own check takes 90 short runs that stop at the release.
     - ``tests/test_noisy.py``.
   * - The regeneration energy, 0.41 pJ a bit, holds from idle; after another operation a
       regeneration also recharges that operation's bitlines.
     - minor
     - The datasheet and README state both conditions.
     - The datasheet's Energy table.
