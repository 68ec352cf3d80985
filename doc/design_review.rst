Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the
plan. They worked concrete cases through it by hand and reported the faults they could show. A
second reading of the plan added five more cases (R1 to R5). The first cut of the whole macro was
then read at its netlists and at the waveforms of its CI run, and the revised sense-amplifier plan
was reviewed once more by a reviewer who had only the requirements and the plan (cases 13 to 22).
The segmented trim DAC that replaced the plan's two 5-bit trees was reviewed the same way, with
the requirements, the plan and the changed schematic (cases 23 and 24). The plan for the model,
the calibrator's bench and flow and the last two faults was reviewed before they were built, by a
reviewer who had the requirements, the plan and the built design (cases M1 to M5), the
review of the landing added M6, and a run of the whole sense path at ss_cold added M7.
The table keeps each case, its severity, what the design does about it and the test or run that
covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The calibrator samples OUT at the rising edge, when the sense amplifier is already back in
       reset. Every trial reads the reset level, the codes end at 0 or 31 and READY still rises.
     - serious
     - The calibrator reads the decision held on DOUT at edge n+2, two cycles a bit.
     - ``tests/calibration_force.py`` (+20 mV ends at code 8 or below, -20 mV at 23 or above)
       at tt, ss_cold and ff_hot in ``make test``
   * - 2
     - XSPICE bridges default to 1 ns delays and to 0.1 V and 0.9 V thresholds, so the sampled
       value depends on the corner and a weak high reads unknown. d_cosim also delays its outputs
       by 1 ns unless told otherwise.
     - serious
     - Every bridge and the d_cosim instance have 20 ps delays, and the input thresholds are 0.3
       and 0.7 of VDD.
     - ``spice/ophel_macro.spice``, ``bench/macro_harness.spice``; the forced-offset runs of
       case 1 at ss_cold and ff_hot
   * - 3
     - With transparent input latches the end of a write races the new address at CLK fall, and a
       neighbour in the same row shares the low data line.
     - serious
     - Every input, CAL and SLEEP is captured by a positive-edge register, and the wordline falls
       before precharge starts.
     - macro_read changes inputs 250 ps after each edge and writes neighbours with opposite data
   * - 4
     - Diode PMOS loads put the main pair in triode at fs_hot, so A and the trim step grow about
       2.5 times and the residual passes 4 mV.
     - serious
     - Triode PMOS or rppd loads with at most 0.3 V of drop.
     - sa_range prints ``drain_margin_mv`` at every corner; trim_range and trim_step rows
   * - 5
     - With ladder taps near 0.78 V at ss_cold the auxiliary tail leaves saturation and the range
       falls to about 31 mV.
     - serious
     - VREF is 1.00 V, the auxiliary devices are long and at low overdrive, both tails are switched
       at their gates.
     - sa_range prints ``aux_tail_vds_mv`` at every corner; trim_range row
   * - 6
     - The search keeps the last code with decision 0, so the residual spans a whole step and the
       worst sample reaches 3.0 to 3.6 mV.
     - serious
     - During CAL the trial sits half a step low (TRIMN from tap 32-k), so the residual lies within
       half a step.
     - residual_offset over 16 samples at five corners (sa_trim); trim_step row
   * - 7
     - A long wordline window gives a 200 mV split, and the read common mode sits 100 mV under the
       calibration point, worth 3 to 4 mV of offset.
     - serious
     - About 150 ps from wordline to SAE at sf_hot, a split of 30 to 120 mV.
     - macro_read prints ``sae_split_mv``; sa_trim measures the residual at the read common mode
   * - 8
     - Cells that are never written sit at their metastable midpoint and draw 1 to 3 uA each, which
       corrupts the power figure.
     - serious
     - ``spice/gen_array.py`` writes an initial condition on every storage node.
     - macro_read fails when a storage node sits between 10 % and 90 % of VDD as its power window
       opens
   * - 9
     - The ladders draw 40 uA from VREF with the clock stopped, and gating the bias per access
       cannot work because VBN takes 2 to 15 ns to settle.
     - serious
     - A registered SLEEP switches the ladders and sa_bias off; the first access is four cycles
       after SLEEP falls.
     - macro_read sleeps, measures ``standby_ua``, wakes and reads in the first allowed cycle
   * - 10
     - An unregistered CAL changes mode in the middle of a cycle, so a write in that cycle can land.
     - minor
     - CAL is registered with CE and WE and resets to 1.
     - macro_read attempts a write of word 21 in the last CAL cycles, after SLEEP has fallen,
       and reads it back unchanged
   * - 11
     - One run of the whole checkerboard takes 56 to 84 minutes.
     - serious
     - macro_checkerboard runs the checkerboard in parallel ngspice processes, each calibrating
       the macro, and prints the sum. Runs of 16 words took 31 minutes each, so it now runs
       eight parts of 8 words, one process a core.
     - function_typical in CI; ``.ci/run`` prints the wall time of every step
   * - 12
     - The CPU table left out planted faults, the sense amplifier's own configuration and the
       model's block runs.
     - serious
     - Both circuit faults aim at sa_range; no fault reruns sa_trim or a macro bench.
     - fault_trim_reversed and fault_aux_tail_ratio rerun sa_range, and fault_aux_tail_ratio
       also model_trim, a bench with no macro read; ``.ci/run`` prints the wall time
   * - 13
     - The first-cut preamplifier drops 0.13 V on 13 kohm loads, with a gain of about 0.7 when the
       latch decides, so the latch's offset reaches the input undivided: untrimmed sigma 28.7 to
       38.3 mV, residual up to 119.75 mV.
     - serious
     - The preamplifier integrates on its drains, and the latch starts once they have fallen 0.2
       to 0.25 V. The untrimmed sigma is 7.77 (ss_cold) to 11.61 mV (ff_hot) over the 64
       amplifiers a corner (CI run of commit d85e61a), over the plan's 7 mV at every corner; the
       residual is met.
     - sa_range prints ``preamp_gain`` at every corner; sa_trim prints ``untrimmed_offset_mv``
       (the untrimmed_offset_sigma row) and ``residual_offset_mv``
   * - 14
     - The integrating gain is (gm/Id)(dVcm)(I0/(I0 + Ic)), and a latch enabled by a PMOS
       threshold fires 0.45 to 0.5 V down at fs_hot, after the main pair has left saturation.
     - serious
     - A replica of the tail current on a small node starts the latch at a fall set by the
       current and capacitance ratio and half of VDD, not by a threshold. The main-pair margin at
       the latch's start is 53.1 mV (fs_hot) to 167.4 mV, but the gain there is 0.90 (ff_hot) to
       1.53 (ss_cold) against at least 2 (CI run of commit d85e61a) (Design failures, Sense
       amplifier, second design).
     - sa_range prints ``main_margin_mv`` and ``aux_margin_mv`` at the decision at codes 0, 15
       and 31, at five corners and in ``make crossings``
   * - 15
     - Calibration held the inputs at VDD while a read floats them, and a floating gate returns
       part of its threshold error as channel charge, so about 40 % of the main-pair offset stays
       uncancelled in a read.
     - serious
     - During CAL, clock_gen releases precharge and equalize as in a read. Wordlines stay blocked
       and one column stays selected.
     - sa_trim drives its inputs as the macro does, precharged, released and one lowered by a
       cell current, in the calibration and the trip runs; residual_offset
   * - 16
     - Amplifiers well inside the range still missed, their trip point moving 5.1 mV rms between
       VDD and the read common mode.
     - serious
     - Cases 13 and 15.
     - sa_trim measures the residual at the precharge level and with both lines 60 mV lower
   * - 17
     - Tails switched at their gates take their gate charge from the shared VBN at every SAE, so
       VBN sags and the tail current falls at ss_cold.
     - serious
     - Series switches under the tail sources, whose gates stay on VBN. VBN no longer sags, but
       it rises at SAE: the tail current 100 ps after SAE is 119.4 to 151.4 % of settled against
       within 5 % (CI run of commit d85e61a) (Design failures, Sense amplifier, second design); not mended yet.
     - sa_range prints ``tail_current_pct`` 100 ps after SAE with four amplifiers on one
       sa_bias; resolve_time
   * - 18
     - SLEEP high at reset release left the tails and ladders off during the search.
     - serious
     - Already in the first cut (case R1).
     - macro_read releases reset with SLEEP high; the logic bench (``bench/logic_tb.sv``)
       repeats it around the model
   * - 19
     - fault_aux_tail_ratio moved no figure of the model, and halving the tail gives A times
       about 0.7.
     - serious
     - model_trim prints the model's trim range from the drawn amplifier's trip points at
       codes 0, 16 and 31, and the residual of the model's own calibration (case M3). The
       halved tail gives A times about 0.72 (trim range 35.4 to 25.4 mV at ff_hot).
     - fault_aux_tail_ratio as two entries, on trim_range (sa_range) and on the
       model_trim_residual project row
   * - 20
     - An integrating stage has no DC transfer, so a trim step from DC measures nothing.
     - minor
     - ``trim_step_mv`` comes from transient trip points at codes 15 and 16.
     - sa_range; trim_step row
   * - 21
     - sa_trim cost about 4.5 CPU minutes a sample, so its 80 samples held the eight cores for
       most of CI.
     - serious
     - Fewer and shorter trip runs, several searches a run, two runs a sample, the segmented
       trim DAC (41 transistors a ladder in place of 165) and ngspice's KLU solver. CI took 53
       minutes (CI run of commit 893ade6). The 90 s a sample is not met: a sample costs 108 to
       172 s, 58 to 93 s of it the calibration; the five attempts are in Design failures, Tools
       and flow.
     - the README's cost table and the wall time that ``.ci/run`` prints
   * - 22
     - macro_read at ss, 1.08 V, 85 C stopped with a timestep too small during calibration, and
       the data lines swing and kick at SAE.
     - serious
     - The crossings run before the corners count as closed.
     - ``make crossings`` and doc/crossings.rst; macro_read prints ``sae_kickback_pct``
   * - 23
     - The segmented DAC alone does not bring CI safely under 60 minutes. A sa_trim sample at tt
       still costs 127 to 157 s, against 90 s aimed at, and scaling the cost table of the CI run
       of commit 6adcd67 gives about 467 CPU minutes, about 58 minutes on eight cores.
     - minor
     - No change to the DAC. CI is measured with it, and the calibration run, now the largest
       part of a sample, is the next to cut if CI is still over.
     - the README's cost table and the wall time that ``.ci/run`` prints
   * - 24
     - The DAC no longer matches the plan's description. Its common mode moves with the code,
       856.7 to 945.5 mV at tt, falling 2.8 mV a code inside each group of four and rising
       19.7 mV at every carry (3 to 4, ..., 27 to 28), so the trim step at 15 to 16, which
       sa_range prints, is taken at a carry. The trim gain rises about 0.06 % a mV of common mode,
       which leaves the carry steps within about 0.43 mV of the mid-code step and monotonic.
     - minor
     - The schematic, the README and Design failures describe the segmented DAC and its measured
       transfer. The plan's trim_dac row is not changed here.
     - sa_range (trim_range and trim_step at five corners); sa_trim (residual_offset)
   * - M1
     - Nothing stopped the calibrator's clock after READY. Its 31 flip-flops draw about 150 to
       220 uW at 200 MHz with their clock pins, against the 59 uW that macro_read's 441 uW leaves
       under the read-power row.
     - serious
     - A latch-and-AND clock gate in ``rtl/trim_calibrator.sv`` closes once READY is high and
       opens when RST_N falls. The flow builds its clock tree below the gate, and the decisions
       enter through an AND with CAL that synthesis keeps. The routed calibrator draws 15.7 uW
       after READY at tt, against 5 uW budgeted (Design failures, Model, logic and flow).
     - calibrator_read_power and the goal on the sum; the logic bench counts calibrator clock
       edges after READY
   * - M2
     - A whole-macro read in the model bench and a fault that reran it would take CI past 60
       minutes.
     - serious
     - The model's transistor read is three cycles of the core from .ic states at forced codes,
       107 to 137 s of CPU a corner with the block runs; fault_aux_tail_ratio reruns sa_range
       and model_trim only; the flow runs once.
     - the README's cost table and the wall time that ``.ci/run`` prints
   * - M3
     - A schematic-only patch of the auxiliary tail leaves the drawn device, which every bench
       simulates, and a model range taken straight from trip points never runs the model.
     - serious
     - ``tests/faults/fault_aux_tail_ratio.patch`` changes ``layout/sense_amp.py`` and
       ``xschem/sense_amp.sch`` together, built by ``make layout netlist``. model_trim runs the
       model's own calibration; its outer amplifiers carry own offsets of -30 and +30 mV, since
       with offsets that included the systematic part the fault went uncaught (Design failures,
       Model, logic and flow).
     - fault_aux_tail_ratio_range (trim_range) and fault_aux_tail_ratio_model
       (model_trim_residual)
   * - M4
     - A model without samples gives four equal amplifiers, so a slip between amplifiers in the
       calibrator's indexing passes.
     - moderate
     - Each amplifier's own offset is an instance parameter of ``model/ophel_macro.sv``. The logic
       bench gives four unequal offsets of both signs, the outer two beyond the trim range, and
       checks each code against the one its own amplifier needs.
     - logic_bench; fault_logic (the decision of amplifier 3 - k steering amplifier k)
   * - M5
     - The model bench judged only the table it had just made, so a stale committed table could
       stand while every row passed.
     - moderate
     - The model bench also runs the model with the committed table of its corner.
     - model_committed_table project row (15 %)
   * - M6
     - No bench estimated noise, and the calibration's decisions were noiseless.
     - moderate
     - sa_noise estimates the input-referred noise from .noise over the integration window,
       with the kT/C of the drains and data lines: 0.79 to 1.19 mV. The model adds a seeded
       Gaussian of that sigma to every decision.
     - sa_noise at five corners (sense_noise, printed); model_trim and ``make yield``
   * - M7
     - At ss_cold a read after idle cycles resolved 5 ps past 600 ps, because the latch tail
       floated to a level set by the pause.
     - moderate
     - The cross pair's sources sit on sharp2, at VDD between decisions.
     - sa_trim, resolve_after_idle
   * - R1
     - Reset released with SLEEP high: the ladders and bias are off, DOUT holds its old value and
       the search stores codes 0 or 31, yet READY rises.
     - serious
     - CAL overrides SLEEP for the ladders and sa_bias (BIAS_EN = CAL or not SLEEP), and the
       calibrator waits four cycles before its first trial.
     - macro_read releases reset with SLEEP high and keeps it high through most of the search;
       ``tests/calibration_force.py`` checks the search itself
   * - R2
     - A4 wired to A5 in the row predecoder leaves 32 words, yet checkerboard data and words at the
       address extremes all read right.
     - serious
     - macro_read writes words 0, 1, 2, 4, 8, 16, 32 and 63 with eight distinct values, mixed bits
       among them, before reading any back.
     - macro_read, ``bench/macro_sequence.py``
   * - R3
     - The 30 mV split at SAE is printed but never enforced, so an early SAE at sf_hot still reads
       right with a nominal amplifier.
     - serious
     - macro_read prints no ``bits_right_pct`` when the smallest data-line split at SAE over its
       reads is under 30 mV.
     - ``bench/macro_read_post.py`` and its test
   * - R4
     - No mismatch run of the bitcell, and write margin is never measured.
     - serious
     - A fixed-seed mismatch run of the bitcell prints read SNM, write margin and cell current at
       every corner.
     - bitcell_mismatch, with rows of the project's own in ``signoff/ophel_macro.toml``
   * - R5
     - The calibrator stays clocked during reads but d_cosim draws no current, so read power leaves
       it out (about 80 uW estimated).
     - serious
     - The flow reports the routed calibrator's power at tt after READY, with the logic bench's
       activity, under the calibrator_read_power project row, and a project goal holds it plus
       macro_read's read power under 500 uW.
     - ``flow/run_flow.py`` (flow bench); calibrator_read_power and the goal
       read_power_with_calibrator_uw in ``signoff/ophel_macro.toml``
