Design review
=============

The plan was reviewed before design work by working concrete cases through it. Each finding below
gives the failing case, its severity, the fix, and the test or run that holds it. Where the part is
not built yet, the step of the plan that builds it is named and the item stays in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 33

   * - Id
     - Failing case
     - Severity
     - Fix
     - Held by
   * - R1
     - Monotonic groups switched to VREF after sampling raise the top plates by VREF x C_mono / (2 C_T),
       about 0.26 V for the 10-bit set with two split groups. The comparator then works from 0.90 V to
       1.16 V, and benches at 0.90 V and 0.64 V, fixed in volts, miss the upper end.
     - high
     - ``cadris swing`` traces the common mode from the post-sampling level through every decision
       path and writes the window as fractions of VDD to ``benches/cm_window.spice`` (0.4992 to 0.6256
       of VDD for the 10-bit set, with the extracted array's top-plate parasitic and the comparator's
       gate, 548 fF a side). Every bench scales the levels by ``{vdd}``.
     - ``tests/test_swing.py`` holds the trace to the hand-worked case of
       ``tests/cases/w4_swing_hand.md`` (levels 0.6, 0.6, 0.5 and 0.45 of VDD with the post-sampling
       rise) within 1 %, and to the loop's own decisions on the 10-bit set. Sign-off's ``rebuilt``
       check holds the committed window to the one traced in CI. The tdec bench runs at both ends of
       the traced window at every corner (row decision_time), the offset bench at both ends at tt
       (rows offset_sigma, offset_mean, cm_shift) and at ss_hot and ff_cold (row cm_shift_corners),
       and the dynoffset bench at every level of the worst path (row dynamic_shift), all in
       ``signoff run``.
   * - R2
     - Dropping the decoder's offset shifts every code by R/2 (34 LSB for the derived 10-bit set, 40 LSB
       in the plan's hand estimate). With code edges searched over
       +-VREF, codes 1 to 1022 keep 1 LSB widths and the fault is never caught.
     - high
     - DNL and INL are taken inside the nominal input window, and a code with no width there counts as
       DNL = -1 LSB.
     - ``cadris/study/convert.py`` takes edges inside the window only. ``tests/test_convert.py`` applies
       ``tests/faults/decoder_offset.patch`` to a copy of the package, and the loop reports codes 0 to
       R/2 - 1 (0 to 33) missing on the 10-bit set. The linearity bench (``cadris linearity``) runs
       the product's loop and decoder on each sign-off run's extracted array, and the fault entry
       decoder_offset_dnl fails row dnl with 1 LSB at every corner in every ``signoff run``.
   * - R3
     - Lone edges at binary carry codes give no code width, and for a non-binary set the binary carries
       lie about 8 LSB from the inputs where decision 3 flips.
     - high
     - The carry bench takes its transitions from the weights file and finds T(k-1), T(k) and T(k+1)
       for each.
     - ``cadris carry`` takes the transitions from the weights file and bisects T(k-1), T(k) and
       T(k+1). Its DNL at the transition of decision 1 agrees with the linearity bench's at codes 511
       and 512 within 0.034 LSB (``cadris carry --compare``, docs/sar_core.md), and the long form
       covers the seven transitions of decisions 1 to 3 outside CI.
   * - R4
     - 42 or more transistor-level conversions overrun sign-off's 30-minute run limit and the CI
       budget.
     - high
     - One conversion is timed first. CI runs the short form (decision 1, three edges), the rest runs
       outside CI.
     - One conversion was timed first (17.7 s to 39.9 s on one core at tt). CI runs the short form
       (decision 1, about 21 conversions, ``minutes = 20``), and the long form (133 conversions,
       48 minutes on three cores) runs outside CI. The README gives the sign-off step's minutes from
       one ``.ci/run`` on two cores.
   * - R5
     - ``.noise`` has no operating point on the extracted double tail: with CLK high the integration
       nodes fall to 0 V, with CLK low the tail is off. trnoise does not repeat between runs.
     - high
     - CLKB is a port, so the static case can hold the latch tail off (CLKB at VDD) with CLK at the DC
       level that puts the integration nodes at VDD/2. Gating benches use trrandom.
     - CLKB is a port of ``cells/comparator.spice`` and of the layout (LVS in ``signoff run``).
       ``benches/noise.sp`` finds the CLK level of the static case by bisection at every corner and
       gives no figure when the integration nodes miss VDD/2 by more than 1 mV; row noise holds it on
       the extracted cell at all six corners in ``signoff run`` (the five of the specification and ss_cold), and ``tests/test_noise_bench.py``
       holds the deck to hand values on a stub. ``cadris size comparator`` checks its transient source
       against ``.noise`` on the static case within 10 % and writes it also as trrandom. ``cadris
       prove`` (``make test``, after ``signoff run``) holds the tool's noise prediction within 30 % of
       the bench at tt.
   * - R6
     - A latch whose NMOS intermediate stage holds its nodes at VSS in reset cannot have outputs that
       reset high without inverters. A falling-output measure would find no crossing.
     - high
     - The latch nodes reset low and drive output inverters, so OUTP and OUTN reset high and a decision
       pulls one low.
     - The tdec bench checks that both outputs are still high at the CLK edge, times the falling output
       from that edge (``from``), gives no figure for a delay of zero or less, and checks that the
       other output stays high, at both ends of the window at every corner (row decision_time).
       ``tests/test_tdec_bench.py`` holds it with a stub whose outputs fall at 0.2 ns, before the
       edge at 0.51 ns (``test_fall_before_clock_gives_no_figure``), and with stubs that pull the wrong
       output or both low. The offset bench makes the same reset check on every probe
       (``tests/test_offset_bench.py``, ``test_fall_before_clock_gives_no_figure``). The Verilog-A
       check comes with step 9.
   * - R7
     - The half-width input device raises the offset sigma only about 1.22 times, so a sigma row alone
       cannot catch it, and a mean +- 3 sigma row fails compliant designs.
     - high
     - Row 1 keeps its sigma, and its systematic part is the row offset_mean (mean within +-2 mV). The
       half-width fault is held to offset_mean and cm_shift.
     - The half-width fault (``tests/faults/input_half_width.patch``) has two entries in
       ``signoff/sar_core.toml``, and every ``signoff run`` holds it to both rows. In the run at
       commit 965b487 the mean became 48.0 mV and the largest shift 10.9 mV, while the sigma rose
       only 1.25 times (1.85 mV to 2.30 mV; 1.22 times by hand from Pelgrom's law). That
       offset_sigma alone may not fail is written here.
   * - R8
     - The plan budgeted 45 minutes on 8 cores. On 2 cores the offset runs, six array extractions and
       the fault phase do not fit 60 minutes.
     - medium
     - Every step is budgeted on 2 cores and measured with ``taskset -c 0,1 bash .ci/run``.
     - ``.ci/run`` prints each step's minutes; the 2-core time is recorded in the README.
   * - R9
     - Step 7 held at least 2.5 hours of flow runs.
     - medium
     - Split into step 7 (sar_core, kickback, energy) and step 8 (drivers, logic, carry).
     - The order of work.
   * - R10
     - A sampled row runs only at the typical corner, so the offset rows are never judged at ss_hot or
       ff_cold.
     - medium
     - The offset bench's long form runs at ss_hot and ff_cold outside CI, and a miss there is listed.
     - Row cm_shift_corners holds row 2 on 8 samples at ss_hot and at ff_cold in every ``signoff
       run``, and row cm_shift_ss_cold_long holds it on 40 samples at ss_cold, where sample 30 misses
       at 1.125 mV and stands in ``signoff/pending``. The dynamic-offset bench's 40-sample long form at
       tt, ss_hot and ff_cold (largest 0.63 mV, commit 30a10e4) is recorded in ``docs/comparator.md``.
       The offset bench's own 40-sample long form at ss_hot and ff_cold has not been run.
   * - --
     - One MSB unit removed from a group of about 125 changes its capacitance by 0.8 %, inside LVS's 1 %
       size tolerance.
     - rejected
     - None. The sign-off command compares an array of equal units by count, so one missing unit fails
       LVS.
     - The removed-unit fault (``tests/faults/msb_unit_removed.patch``) fails lvs of the array in every
       sign-off run: the merged group has 508 um2 of capm in the layout against 512 um2 in the netlist.
       Its second entry, msb_unit_removed_dnl, fails row dnl with about 0.8 LSB at every corner.

Second review
-------------

A second reading of the plan and the specification gave four more cases. Each was checked with the
shortest simulation that shows it, where the part exists.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 33

   * - Id
     - Failing case
     - Severity
     - Fix
     - Held by
   * - C1
     - A systematic comparator offset of 2 mV (0.6 LSB) puts all three carry edges past the
       +-0.5 LSB bracket. Every search then ends at the bracket's edge, and the bench reports the
       behavioural loop's own widths, so DNL reads near 0.
     - high
     - Before it bisects, the carry bench converts at both ends of the bracket and requires the codes
       to straddle the edge; otherwise it fails. The offset bench already applies this rule: a bound
       that no probe moved is simulated and must decide on its own side.
     - The offset bench's range tests (``tests/test_offset_bench.py``, trip points at +-64.2 mV give no
       figure), and the carry bench's straddle check (``tests/test_carry_bench.py``, a common 0.6 LSB
       offset with a missing code is reported as missing). In the short form at tt every first
       bracket straddled its edge (docs/sar_core.md).
   * - C2
     - P and N units share one array, so a P bottom plate also couples to TOPN. MSB units at the
       outside and LSB units at the centre see different neighbours. A cross-coupling 0.012 fF per
       unit higher for the MSB group costs w_1 about 0.67 LSB, which rows dnl and inl would never see.
     - high
     - The ``.ac`` run measures each group's capacitance to both top plates, and the behavioural loop
       weights the group by own-side minus opposite-side capacitance.
     - ``cadris linearity`` (the linearity bench of ``signoff run``) drives each bottom-plate port of
       the run's own extracted array with ``.ac``, reads both top-plate currents and weights each group
       by the difference. ``tests/test_linearity_bench.py`` holds the weighting on hand-written arrays.
   * - C3
     - The static noise case holds the latch tail off, so the latch adds nothing to ``.noise``. A first
       stage at 0.60 mV and a latch at 0.60 mV input-referred give 0.85 mV, yet the row reads 0.60 mV.
     - high
     - The noise bench adds the latch's noise as an rms sum, simulated with the latch biased at the
       start of regeneration and divided by the first stage's gain measured at that corner. With CLK
       high the pair pulls the mid-stage gates to about 0 V, where the latch cannot be referred, so
       the bench drives those gates at VDD/2, their level at the end of integration, and checks that
       the latch nodes balance within 1 mV.
     - Row noise in ``signoff run`` prints both parts at every corner (vn_first_mv, vn_latch_mv).
       ``tests/test_noise_bench.py`` holds the rms sum with either part larger, and an unbalanced
       latch giving no figure.
   * - C4
     - The shift is a signed difference and the row has only a maximum, so a shift of -2 mV passes a
       1 mV limit.
     - high
     - The offset bench prints cm_shift_mv as the absolute difference of the two trip points.
     - ``tests/test_offset_bench.py`` with shifts of both signs, among them a signed -2 mV that the deck
       reports as +2.06 mV.

Review of steps 3 to 5
----------------------

The findings below are those that the design review of the architecture gives for steps 3 to 5 (the
common-mode trace and its benches, the sizing tool with the noise bench, and the compiled array with
its layout check), found before those steps were built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 33

   * - Id
     - Failing case
     - Severity
     - Fix
     - Held by
   * - D1
     - A dynamic-offset bench on the nominal comparator reads about 0 at every corner, because the
       extracted cell is symmetric and every corner moves both halves alike. A comparator with a
       1.2 mV shift per sample at ss_hot passes a corner row built on it.
     - high
     - Row 2 at ss_hot and ff_cold is held by the project's row cm_shift_corners on 8 fixed-seed
       mismatch samples each. The dynamic-offset bench runs with mismatch, 8 samples at tt in CI and
       40 at tt, ss_hot and ff_cold outside CI.
     - Rows cm_shift_corners (offset bench, 8 samples at ss_hot and at ff_cold) and dynamic_shift
       (dynoffset bench, 8 samples at tt) in ``signoff run``. The 40-sample long form is recorded in
       ``docs/comparator.md``.
   * - D2
     - Sized only to ``--sigma-os 4m``, the pair shrinks about 4.7 times, and the shift, which scales
       with the same mismatch, reaches about 1.6 mV against a 1 mV limit. A 40-sample sigma also
       scatters by about 11 %, so sizing to exactly 4 mV fails about half the draws.
     - high
     - The sizing tool reads the traced window, predicts the rms and largest shift, and sizes for a
       largest shift of 0.8 mV and a sigma near 3 mV.
     - ``cadris size comparator`` predicts the rms shift from each device's referral at both ends of
       the traced window and sizes for a largest shift over 100 samples of at most 0.72 mV (0.8 mV
       with 10 % kept in hand for the prediction's error) and a sigma of at most 3 mV (``tests/test_size.py`` holds both margins just inside and just past).
       ``cadris prove`` in ``make test`` holds the predicted sigma and rms shift within 30 % of the
       40 samples of every ``signoff run``, and rows offset_sigma, cm_shift and cm_shift_corners hold
       the figures. Over 100 samples at tt the largest shift is 0.75 mV (commit 8db0f86). ``tests/test_proofs.py`` holds the 30 % limit on both sides.
   * - D3
     - The tool predicted the clocked noise while row 3 is judged on the static case, which reads up
       to 1.4 times higher, so an exact tool lands at the edge of the 30 % proof.
     - high
     - The tool predicts the static case as the noise bench measures it, and prints the clocked
       estimate for information.
     - Row noise at six corners in ``signoff run``, and ``cadris prove``, which holds the tool's
       static-case prediction within 30 % of the bench at tt after every sign-off run. The clocked
       estimate is printed for information only and stored apart (``noise_clocked_mv``).
   * - D4
     - A 95 % shield-coverage threshold misses one removed edge strap (2.9 % of 34 columns), and any
       strap when P and N share a column or on a 12-bit array.
     - medium
     - The layout check derives the shield straps that the array needs and fails on any missing or
       broken one and on any unshielded strap length beyond listed exemptions. The coverage share is
       printed only.
     - ``cadris check cdac`` runs in ``signoff run`` as the bench layout_check, and rows cdac_shields
       and cdac_unshielded hold it to zero. ``tests/test_cdac_check.py`` removes an interior and an edge
       shield strap and cuts one by 10 nm, on the 10-bit and the 12-bit array, and each fails the
       check. The shield fault (``tests/faults/shield_removed.patch``) fails row cdac_shields in every
       sign-off run. On this array an edge strap moves the printed share by only 0.66 %, because the
       ring dummies' met4 covers its outer side, which confirms that the share cannot be the test.
   * - D5
     - A 15 % agreement of Pelgrom coefficients with a 100-sample run is only 2.1 standard errors, so a
       correct table fails in about one run in four, and the fixed seed freezes that.
     - medium
     - At least 400 instances per point in one deck, so 15 % is about four standard errors.
     - ``cadris gmid`` checks A_VT of both devices at two sizes against 400 diode-connected
       instances in one deck with a fixed seed, and fails beyond 15 % (``tests/test_gmid.py`` holds
       the limit just inside and just past on both sides). The run that made the committed tables
       (commit 800eebd) lies within 6 % at all four points.

Review of steps 6 to 10
-----------------------

The findings below are those that the design review gives for steps 6 to 10 (linearity, the central
block, the SAR logic with the carry bench, and the views), found before those steps were built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 33

   * - Id
     - Failing case
     - Severity
     - Fix
     - Held by
   * - E1
     - A settling allowance of the redundancy plus half an LSB is about twice too generous: the move
       after decision k is seen by decision k+1, which tolerates only q(k+1)/2. A driver at 2.08 tau
       leaves 32 LSB at decision 2 where 18 are tolerated, and the loop gives a largest DNL of 14 LSB.
     - high
     - The settling rule becomes C_k e^(-t/tau) at most q(k+1)/2 less 0.5 LSB, and 0.1 LSB where that
       leaves less. The drivers are sized to it at ss_hot and a dacsettle bench holds it at every corner.
     - ``cadris settle`` prints the rule beside the paper's, and ``cadris settle --demo`` runs the loop
       with first-order settling: 14.1 LSB of DNL at 2.08 tau and 0.13 LSB at the rule's 3.40 tau
       (``tests/test_settling_rule.py``). ``cadris size drivers`` sizes every group to the rule at
       ss_hot. The project's row dacsettle holds the extracted sar_core's settling against the level
       from its own ``.ac`` transfers at every corner in ``signoff run`` (least margin +0.060 LSB at
       ss_hot), and the fault driver_weak, group 1's drivers at three times the rule's time constant,
       fails it at every corner.
   * - E2
     - The carry bench never simulates its bracket ends, so it cannot report a DNL above about 0.5 LSB,
       and a missing code under a common 0.6 LSB offset reads 0.
     - high
     - Both bracket ends are converted first and must straddle the edge, a bracket that does not is
       widened once to +-3 LSB and then gives no figure, and the common shift is printed.
     - The carry bench (``cadris carry``) converts both bracket ends first and widens a bracket that
       does not straddle once to +-3 LSB, then gives no figure, and prints the common shift.
       ``tests/test_carry_bench.py`` holds it to stub conversions with a missing code, a code 0.7 LSB
       wide and a missing code under a common 0.6 LSB offset. Row dnl_carry holds it at tt in
       ``signoff run``.
   * - E3
     - OpenVAF on this machine runs ``@(cross())`` statements on every evaluation, ignores the delay of
       ``transition()`` and crashes ngspice in ``absdelay``, so a comparator model written to the
       standard follows its input while CLK is high.
     - medium
     - The comparator is modelled as a continuous-time latch with a ``ddt`` regeneration node and a
       reset conductance, checked at three points against the transistor level.
     - ``views/sar_core.va``, generated by ``cadris view model`` from a sign-off run, models the
       comparator as a continuous-time latch with a ``ddt`` regeneration node. ``tests/test_views.py``
       compiles it with openvaf, loads it into ngspice and compares it with the extracted comparator
       (docs/views.md).
   * - E4
     - At ss, 1.62 V, -40 C the first comparator gave no decision within about 0.07 mV of its trip
       point, and logic that steps only on valid leaves the group unswitched.
     - medium
     - The SAR logic takes d_k = 0 at the falling CLK edge when no output is low, steps the group and
       counts the event. The comparator itself was resized for that crossing (latch PMOS at
       L = 0.18 um), so an input 0.01 mV from its trip point decides there in about 5.4 ns.
     - The comparator's part: row cm_shift_ss_cold (8 samples at ss_cold) in ``signoff run`` and the
       fault latch_pmos_long, which puts the latch PMOS back at 8 um by 0.5 um and must fail that row.
       The logic's part: ``tests/test_sar_logic.py`` runs ``rtl/sar_logic.v`` in Icarus with a stalled
       comparator at every decision (d = 0, the group steps, DEFAULTS counts, no hang), and the
       project's row carry_ss_cold converts at transistor level at ss_cold with the input on the
       decision-1 edge in every ``signoff run``.
   * - E5
     - The plan's CI budget lines added up to 56 minutes, and 3 minutes of linearity cannot hold 46
       command runs that each load the models.
     - low
     - Linearity is budgeted at 5 minutes and the total is restated from the lines.
     - The README's CI table gives each step's measured minutes from one ``.ci/run`` on two cores.

The same review checked two cases and found them sound: one MSB unit removed gives a DNL of about
-0.87 LSB in a per-side charge model, and the decoder without its offset leaves codes 0 to 33 without
width. The linearity bench gives -0.80 LSB for the first (faults msb_unit_removed_dnl, the clean
array's code 512 being 0.09 LSB wide already) and 1 LSB with codes 0 to 33 missing for the second
(fault decoder_offset_dnl), in every ``signoff run``.

Review of the second release
----------------------------

The review of the second release's plan worked its cases with runs of the built first release. Most
of its parts are not built yet, so their rows name the item of ``signoff/pending`` that stands for
them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 33

   * - Id
     - Failing case
     - Severity
     - Fix
     - Held by
   * - G1
     - Top-plate transmission gates left a second sample 57 LSB off at ss_cold.
     - high
     - Bootstrapped NMOS switches.
     - Row track at six corners; fault bootstrap_cap_small held to it. The gates read 62.06 LSB at
       ss_cold (26ebbf8); no test case keeps them.
   * - G2
     - A sampler faster than the top-plate switches drove the top plates to 2.29 V and -0.39 V at tt
       and drew 28 mA from VCM.
     - high
     - The samplers turn on more slowly than the top-plate switches settle; row stress covers every
       device of sar_core; the datasheet states what VCM and VREF must deliver.
     - Not built yet (second release): ``sar_core:spec:stress*`` in ``signoff/pending``.
   * - G3
     - The built sar_core misses row stress with input switches closing 0.2 ns or 1.5 ns after SAMPLE
       rises, at the top-plate switches, comparator latch and bootstrap wells.
     - high
     - Not mended; the guide and datasheet state it.
     - ``sar_core:spec:stress*``, unmet.
   * - F1
     - The logic's falling edge both captures a decision and resets the comparator, whose outputs
       return before a two-level clock tree reaches the registers at ss_hot.
     - high
     - CLKC leaves the logic from the registers' tree and the clock cell beside the comparator delays
       its falling edge by about 1 ns.
     - Not built yet (second release): ``sar_logic:*`` and ``sar_core:spec:convert*``.
   * - F2
     - The energy prediction counted node swings only and read 56 % low, missing the latch's crowbar
       charge.
     - high
     - The prediction adds the latch tail's current for the integration time; the decision and reset
       parts are proved apart.
     - Not built yet: the energy proof of the re-sized comparator (``cadris:stretch:energy``).
   * - F3
     - The sampler bootstrap's discharge cascode saw 1.90 V while tracking and 2.70 V at turn-off.
     - high
     - The cascode's source is held at VDD while the gate is boosted, and the gate goes to VDD before
       VSS at turn-off; the sizing refuses sizes that break the stress row.
     - Not built yet for the samplers (``cadris:next:bootstrapped_switch``). The top-plate switches'
       bootstrap follows the same rule, and ``cadris size drivers`` refuses sizes that put more than
       0.1 V above the supply across any of its devices at six corners.
   * - F4
     - The CI lines reached 60 minutes before the faults step and before the new benches were timed.
     - high
     - thd samples 64 cycles of 40 ns; convert runs the logic as Verilog models; each bench is timed
       before it is written.
     - The README's CI table from one ``taskset -c 0,1 bash .ci/run``; thd and convert are not built
       yet.
   * - F5
     - One tap for the samplers would close them 0.5 ns before the PMOS enables turn off at ss_hot.
     - medium
     - The samplers take the AND of an early and a late tap.
     - Not built yet (second release): ``cadris:next:bootstrapped_switch``.
