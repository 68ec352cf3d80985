Design failures
===============

We keep every failure met on the way here, with its cause and its fix. Figures come from
schematic simulations unless a note says otherwise.

Bitcell and column
------------------

- **Split too large at ff_hot.** With access devices 0.6 um long, the data-line split 150 ps
  after the wordline reached 174 mV at ff_hot against the 120 mV ceiling. The cell current at
  ff_hot is about three times that at sf_hot. The access length went to 0.9 um, which gives
  104 mV at ff_hot and 37.7 mV at sf_hot (hand transient of one column with its mux and data
  line).
- **Wider mux PMOS lowered the split.** A 2 um PMOS in the column transmission gates added
  drain capacitance to the data line and cut the sf_hot split. The gates went back to 0.5 um
  NMOS and 1 um PMOS.
- **Bitlines kicked above VDD.** PCH_B rising couples through the precharge gates and lifts the
  floating bitlines and data lines about 40 mV above VDD. Both sides move together, so this is a
  common-mode step that the sense amplifier sees at every read. It is kept in the sense-path
  benches, whose inputs can sit above VDD.

Control and timing
------------------

- **ss_cold operating point.** The block decks stopped at ss_cold with "trouble with node" on
  the clock buffer's output. ``rshunt=1e12`` in the simulator options lets the operating point
  converge; it adds 1 pA per volt at each node.
- **Precharge returned before the wordline fell.** With one symmetric delay tap, PCH_B fell
  168 ps before the wordline at the end of a write. Precharge now releases from the seventh
  stage of the clock_gen chain and returns from the fifteenth.
- **SAE timing depended on the previous cycle.** WL to SAE was 67 ps after a read and 129 ps
  after an idle cycle at tt, because the access term reached SAE_GO two gates later than WLEN.
  An AOI gate now puts access one gate from both.
- **SAE before the wordline.** An eight-stage sae_delay fired SAE ahead of the wordline. It now
  has ten stages, two of them at L = 0.2 um.
- **Slow DOUT fall.** The first dout_latch (0.3/0.6 um NOR gates, 0.6/1.2 um driver) took
  424 ps from OUT_B to DOUT within 10 % at ss_cold. The larger latch takes 337 ps. Driving DOUT
  from a NOR of OUT_B reached 250 ps but loaded OUT_B with 8 to 10 fF, so it was not used.
- **Clock to wordline over budget at ss_cold.** Clock to wordline takes 940 to 1018 ps at
  ss_cold against the 450 ps of the timing budget, and DOUT falls in 337 ps against 250. The
  access row still has room (schematic estimate 1.8 to 2.1 ns); the macro_read figure is in the
  README.

Sense path
----------

- **Slow regeneration at ss_cold.** Cross-coupled NMOS at L = 0.13 um regenerated near mid-rail
  with a time constant of about 100 ps at ss_cold. At L = 0.2 um their lower threshold saved
  116 ps.
- **Latch kickback into the preamplifier.** The latch pulled the preamplifier drains down
  0.29 V at ff_hot, which put the main pair in triode and gave a 40 mV range. Charge-return
  devices on the drains, clocked by SAE, fixed it.
- **Slow start of the preamplifier.** With the tails fully off between decisions, the common
  sources sat 0.35 V high and the preamplifier needed 0.6 ns after SAE. Always-on keep-alive
  units carry a third of the tail current.
- **Attenuation drifting over corners.** Tail units of 0.15/0.4 um let the current ratio move
  from 2.6 to 3.0 over corners. Identical 0.15/0.5 um units in a 2:1 ratio keep A within 2 %.
- **Untrimmed offset far over budget.** The first-cut amplifier's untrimmed offset sigma is
  about 21 mV at tt and 23 mV at ss_cold (device areas times simulated trip sensitivities),
  against 7 mV. The latch dominates, because the preamplifier's gain at the decision is only
  about 0.7, and that gain is capped by the drain-margin rule at ff_hot, where the bias current
  is twice that at ss_cold. A 30 mV range then covers about 1.4 sigma, so residual_offset is
  expected to miss. The sa_trim runs at tt measured a sigma of 31.7 mV at the reset code over
  seven samples (amplifier 0). This is the first recorded attempt on that row.
- **Offset that depends on the SAE edge.** The first sa_trim bench drove SAE in its trip runs
  from a kit buffer, while the calibration loop gets SAE from sae_delay. The same mismatch
  sample then gave quite different trip points (amplifier 0 of sample 1 at tt: 5.4 mV at the
  reset code with the buffer, 25.9 mV through sae_delay), so the trip runs did not measure the
  amplifiers as the loop had trimmed them. Both decks now share the sae_delay instance, and the
  bench drives its input.
- **Residual that moves with the common mode.** In the sa_trim runs at tt (seven samples, 28
  amplifiers) the trip point at the found code moved by up to 13.5 mV when both inputs dropped
  60 mV (28.5 mV for an amplifier left at code 0 or 31), against 1 mV budgeted. The amplifiers with the largest untrimmed offsets move most,
  because their trim cancels a large offset with a current ratio that the common mode changes.
  The residual row stays open with the untrimmed offset above.
- **Trip point outside the search window.** In the CI run, seven of the 80 sa_trim samples
  (samples 5 and 8 at ff_hot, sf_hot and fs_hot, and sample 8 at tt) stopped with an amplifier
  whose trip point at the found code lay beyond the +-64 mV window, so they printed no figure. The windows are now +-128 mV at the found
  code and +-160 mV at the reset code, with one more bisection step.

Sense amplifier, second design
------------------------------

The figures in this section come from decks run by hand on the schematic, one amplifier with its
inputs held through about 590 ohm of kit rppd onto 25 fF, VBN from sa_bias and the trim ladder
at code 16, unless a note names a bench.

- **First-cut gain under one at the decision.** The first cut loaded both pairs with 13 kohm
  rppd resistors. At tt the outputs dropped 0.13 V, the DC gain was 1.19 and the gain when the
  latch decided about 0.7, so the latch's own offset reached the input undivided. Over the 80
  sa_trim samples of the CI run of commit 73a6563 the untrimmed sigma was 28.7 to 38.3 mV
  against the 7 mV budget, wider than the 31.6 mV trim range, and the residual reached
  119.75 mV (10 of 80 samples within 4 mV). A resistive load cannot mend this, because at a
  0.3 V drop its gain is at most (gm/Id)(0.3 V)(I0/(I0 + Ic)), about 3.6, and a load that
  settles within 100 ps on 10 fF needs more current than the drop allows. The preamplifier now
  integrates on its drains. This was the first recorded attempt on residual_offset and
  resolve_time.
- **Slow start from a floating common source.** With the tails switched off by series switches,
  src_main floated up to 1.15 V at tt and the drains only began to fall 170 ps after SAE. One
  always-on unit on each common source (Mkeep_main, Mkeep_aux) holds src_main near 0.83 V, and
  integration starts at SAE.
- **StrongARM latch stalled behind the integrator.** A StrongARM latch with its NMOS inputs on
  the drains and its tail fired by the replica pulled both drains down by 0.3 V within 100 ps
  when it fired (the input devices' gate-source charge), which put the main pair in triode and
  left the latch inputs near 0.65 V. It resolved 5 mV in 640 to 720 ps at tt. Charge-return
  devices clocked by fire added drain capacitance and did not cancel the kick, because fire
  rises before the latch tail falls. Not used.
- **Double-tail latch decided late.** A double-tail second stage with NMOS hold devices on the
  drains fires when the drains approach the hold devices' threshold. That fall follows VDD and
  Vtn, not the main pair's saturation, so it was 0.14 V at ss_cold (gain about 0.7) and 0.48 V at
  fs_hot, with the main pair in triode. With its PMOS tail timed by the replica, hold devices
  strong enough to pass the drains' differential kept the latch nodes near 0.45 V at ss_cold and
  the decision took 740 to 880 ps for 6 mV. With weak hold devices the latch decided on its own
  imbalance, the wrong way in a nominal run. Not used.
- **Slow fire edge at ss_cold.** The kept design isolates the latch from the drains with PMOS
  switches when fire rises. With one inverter after the replica node, fire took 200 ps to rise at
  ss_cold, the isolation switches and the latch tail were on together, and the latch pulled the
  drains down with it to 0.5 V, where it regenerated slowly (680 ps for 6 mV). Three inverters
  now sharpen the edge.
- **Isolated latch, kept.** At +8 mV (plus 1.2 mV from code 16) fire comes when the drains have
  fallen 0.14 to 0.22 V, the drains' differential is then 13 to 24 mV (gain 1.5 to 2.6) and OUT
  reaches 90 % of VDD 227 ps (ff_hot) to 573 ps (ss_cold) after SAE. The margin to the 600 ps
  row at ss_cold is small. Larger latch devices, a faster replica and a stronger output stage
  each moved it by less than 20 ps.
- **Each decision biased the next.** Two pulses 5 ns apart, the first at +30 or -30 mV, put the
  second pulse's trip point 14.3 mV apart at ss_cold (floating 35 fF lines precharged by kit
  PMOS, cell currents, bisection to 0.2 mV). The latch nodes were reset only through the
  isolation switches and the drain resets, while the drains and src_main had been discharged to
  about 40 mV, and the losing side took over 2 ns to come back. This explains the sa_trim runs
  at ss_cold that stopped with decisions depending on the pulse before, and part of the 4.75 mV
  residual of sample 1 at tt. PMOS resets on lat_p and lat_n driven by SAE brought the difference
  to 0.75 mV. Stop switches driven by sharp2, which end the integration one stage before fire,
  brought it to 0.56 mV, of which about 0.7 mV came from the lines alone (0.36 mV left on each
  line before the second pulse), and they keep the floating data lines from being dragged down
  0.3 V by the gate charge of the main pair. Resolve times at +8 mV with estimated wire loads:
  596 ps (ss_cold), 340 ps (tt), 242 ps (ff_hot). The sharp2 inverter was widened to drive the
  stop switches, because at first their gates delayed fire by 40 ps.

- **Resolve time over 600 ps at ss_cold.** In sa_trim, whose SAE comes from sae_delay and whose
  outputs drive dout_latch, +-8 mV at the found code took 642 to 710 ps at ss_cold over 16
  samples (sign-off run of commit 500fa92, extracted sense amplifier), against 575 ps for the
  block alone with SAE from a kit buffer. SAE rose from 10 to 90 % in about 250 ps, because
  sae_delay's 2u/1u output stage, itself driven by a minimum inverter, now drives the switch and
  reset gates of four amplifiers (about 60 fF with the wire). A sharper fire chain, twice the
  bias current, narrower output inverters, a wider latch or wider isolation switches each moved
  the time by less than 30 ps in a trip run of sample 1 (the latch regenerates near 0.5 V at
  ss_cold, where both of its pairs are barely on). A 0.9u/0.45u stage before a 6u/3u output
  stage in sae_delay took 70 ps off: 578 and 587 ps in samples 1 and 2 at ss_cold (``signoff
  sim``). This is the second recorded attempt on resolve_time; the first cut printed 1086.7 ps.

- **Resolve time after a pause at ss_cold.** A run of the whole sense path at ss_cold (one
  mismatch draw, codes 18, 12, 17 and 12 after READY, +8 mV on floating data lines) resolved
  amplifier 1 in 604.7 ps in the first read after READY and in 604.9 ps after four cycles with CE
  low, against 599.3 ps back to back. The latch tail (lat_tail, under the NMOS cross pair) was
  never reset. It floated up through the pair while the latch nodes were held at VDD, to 713 mV
  at SAE in back-to-back reads, 738 mV after one idle cycle and 763 mV after four, and TRIMP,
  TRIMN and VBN relaxed by about 3 mV in a pause. The calibration fires SAE in every cycle, so it
  trims each amplifier for the back-to-back state, and sa_trim timed only pulses that follow
  other pulses, so its 16 samples (592.7 ps at worst) never showed the pause. sa_trim now also
  times +-8 mV after one and after four idle cycles, under the resolve_after_idle row.
  On the amplifier as it was, the new figure reached 599.4 ps in CI's draw (sample 12,
  amplifier 0 after four idle cycles, 592.6 ps back to back) and 594.8 and 600.1 ps in two more
  draws of 16 samples outside CI (``signoff sim`` with ``--seed 2`` and ``--seed 3``). Four idle
  cycles set the worst in 44 of the 48 samples. The same runs showed that a trip run changed a
  segment's codes when SAE_GO fell, 140 ps after SAE at ss_cold, while its last pulse was still
  deciding, which moved a resolve time there by up to 12 ps; the codes now change once that
  pulse's window has closed.
  Tried first, on copies of the extracted netlist alone at ss_cold (a deck like
  sense_amp_resolve, SAE pulses 5 ns apart and then after a 15 ns pause; 550.9 ps as drawn):

  - Latch tail switches of 0.5u/0.13u to 1.5u/0.5u in place of 3u/0.13u: 562 to 615 ps. lat_tail
    starts near 1 V after a long pause, and a weaker switch only brings it down later.
  - Replica tail at 10 to 22 units: fire came 15 ps later to 10 ps sooner and the time moved by
    13 ps at most. The three inverters of the fire chain set the window, not the replica.
  - lat_tail precharged to VDD while SAE is low (the run of the whole sense path): the history
    went out, but every amplifier slowed, to 590.7 to 616.7 ps.

  The cross pair's common source is now sharp2, the output of the inverter that stops the tails.
  Between decisions sharp2 sits at VDD, so the pair carries no current and no latch node depends
  on the cycles before. When sharp2 falls, its NMOS (3 um, from 1.5) is the latch tail, one
  stage before fire, and the latch starts while the isolation switches still join it to the
  drains. Alone this gave 478 ps, and with sharp1's PMOS at 2 um (from 1) 451 ps; the first
  pulse, back-to-back pulses and the pulse after the pause agree within 1 ps. Isolation
  switches of 2 um took 12 ps more off, but the wider switch runs into the latch reset's gate
  pad in the layout, so they stay at 1 um. Tails of 1.5 and 2 times raised the gain at the
  latch's start at ss_cold (1.77 to 2.12 and 2.46) but little at tt (1.44 to 1.62 and 1.76) and
  left the time where it was, so they stay too. Drawn and extracted, the block alone resolves
  in 460.0 ps at ss_cold, 262.4 ps at tt and 195.9 ps at ff_hot (``signoff run
  signoff/sense_amp.toml``), and sa_trim's 16 samples at ss_cold in 489.4 to 504.2 ps back to
  back and 491.9 to 506.3 ps after a pause (CI run of commit d85e61a). The latch starts after
  less integration: the preamplifier gain there is 0.90 (ff_hot) to 1.53 (ss_cold), the
  untrimmed sigma over the 64 amplifiers rose to 7.77 mV at ss_cold and 11.61 mV at ff_hot (from
  6.73 and 10.38 mV), and the noise estimate to 0.87 to 1.37 mV (from 0.79 to 1.19 mV). The
  residual stays under 2.7 mV, but the model's calibration of model_trim leaves 3.39 mV at ff_hot
  (from 2.65 mV), the auxiliary-tail fault leaves only 4.13 mV there, and ``make yield`` puts
  99.2 % of the model's amplifiers within 4 mV at ff_hot (from 99.8 %). This is the third
  recorded attempt on resolve_time.

- **Trim range short on the drawn amplifier.** With the extracted layout in the benches,
  sa_range printed a code-16 offset of -4.9 to -8.1 mV over the corners against about -1.3 mV
  for the schematic, and the trim range fell to 28.1 mV at tt, the short side of a range centred
  on the schematic's offset. The drawn block's own asymmetry is traced under Layout below. The ladder's unit
  step went from 1.66 to 2.05 um of rppd (Rtop and Rbottom shortened to keep the taps where
  they were), about 24 % more range and step. A 15 % longer step still left 29.64 mV at ff_hot.

- **Four items of the plan's budget table unmet.** The untrimmed offset is 6.07 mV (ss_cold) to
  10.71 mV (ff_hot) one sigma over 16 samples a corner, 7.19 mV at tt, against at most 7 mV
  (sa_trim, CI run of commit 6adcd67; amplifier 0 of each sample). ``signoff sim
  signoff/ophel_macro.toml sa_range`` on the design with the balanced latch tracks (extracted
  sense amplifier, five corners, the same figures in that CI run) prints a preamplifier gain at fire of 1.38 (fs_hot), 1.52 (ff_hot), 1.64 (sf_hot),
  1.95 (tt) and 2.52 (ss_cold) against at least 2; a main-pair saturation margin at fire of
  -42.3 mV at fs_hot, where the latch fires just after the main pair has left saturation (7.9 mV
  at ff_hot, 38 to 76 mV elsewhere); and a tail current 100 ps after SAE of 122.8 % (ff_hot) to
  149.5 % (tt) of the current with VBN held at its value before SAE, against within 5 %. The
  last means that VBN rises at SAE rather than sagging: when the series switches close, the
  tails' drains jump from ground to the common source and couple up VBN through the tail
  devices' drain overlap, for all four amplifiers at once. The rows these items serve
  (residual_offset, resolve_time, trim_range) are met, because the calibration sees the same
  gain and the same VBN step as a read, and the trim covers the wider offsets; no fix has been
  tried yet. In range run 1 of sa_range at tt in that CI run, VBN sits at 399 mV before SAE,
  420 mV at SAE's 50 % point, 440 mV 50 ps later, 430 mV at 100 ps and 408 mV at 200 ps. Hand
  runs of bench/sa_range.py at tt, with 0.5 pF and then 2 pF of kit wire capacitance added on VBN
  in a copy of that netlist (besides sa_bias's 8u x 8u MIM capacitor), printed 129.2 % and
  112.7 %, with the preamplifier gain at 1.88 and 1.85. Decoupling alone does not bring the
  step within 5 %; the remedy lies where the step is made. With the segmented ladder (CI run of
  commit 893ade6) the four items stand about where they were: untrimmed sigma 8.94 to 10.19 mV
  for amplifier 0 and 6.73 (ss_cold) to 10.38 mV (ff_hot) over the 64 amplifiers a corner, 7.51
  mV at tt; gain at fire 1.41 (fs_hot), 1.56 (ff_hot), 1.64 (sf_hot), 1.96 (tt) and 2.54
  (ss_cold); main-pair margin -42.8 mV at fs_hot; tail current 123.4 to 150 %. The amplifiers'
  mismatch draws differ from the earlier run's, because the ladders, whose devices changed, are
  instanced before them in every sense-path deck.

Sense-path benches
------------------

- **Undecided amplifier at ss_cold.** The first sa_range run at ss_cold stopped with "amplifier 0
  undecided, OUT 0.604 V, OUT_B 0.868 V". Near its trip point the latch was still regenerating
  when the bench read OUT and OUT_B, 20 ps before SAE fell. The benches now read the sign of the
  latch imbalance (lat_n - lat_p) at that instant, and fail a run only where it is under 1 uV.
  All five corners then ran through.
- **Negative preamplifier gain at ss_cold and fs_hot.** sa_range printed a gain of -0.37 at
  ss_cold and -0.66 at fs_hot. The bench kept precharge on for 1.2 ns after SAE_GO fell, but SAE
  falls up to 750 ps after SAE_GO (ss_cold), and its reset kick lifts the data lines up to
  130 mV above VDD. Every pulse after the first in a run therefore started with the lines 27 mV
  (tt) to 60 mV (ss_cold) high and a split of a few mV, so the gain pulses landed about 15 mV off
  their targets with the drains saturated. Precharge now lasts 2.4 ns, and the gains at ss_cold
  and fs_hot came out at 1.89 and 1.74. The trip points, each from the first pulse of its own
  run, did not move.
- **Forced calibration short at ff_hot.** tests/calibration_force.py forced +-3 uA cell currents,
  which gave only 17.5 mV at SAE at ff_hot, where sae_delay is shortest, so the test failed on
  its own forcing check. It now forces +-4 uA: 32.3 mV at tt, 50.4 mV at ss_cold and 23.6 mV at
  ff_hot, and the codes went the right way at all three (1 and 30, 0 and 31, 6 and 25).
- **sa_trim over its CPU budget.** One sample took about 330 s of CPU (estimate): a 90.6 ns
  calibration run of 129 s and eight bisection runs. The wake cycles of the calibration now run
  at a 2.5 ns period, which the calibrator ignores, and the trip points are interpolated on the
  latch imbalance between two pulses a search and run, so a sample takes four trip runs. Sample 1
  at tt then took 249.5 s: calibration 129.2 s, trip runs of 30.7, 42.8 and 31.9 s (six to eight
  pulses each) and 14.9 s (two pulses at the found codes), and sample 2 took 264.2 s. A trip pulse costs about 4.2 s and a
  run about 5.5 s more for parsing and the operating point. The calibration fires SAE in every
  cycle and has only about 1 ns of quiet time in each 5 ns, so it stays near 8 s a cycle, and
  the 90 s aimed at is out of reach with the four ladders (660 of about 1,200 transistors) in
  every run.
- **Decisions that remember the previous pulse at ss_cold.** sa_trim samples 1 and 2 at ss_cold
  both stopped with "the searches were not done after 5 runs". In sample 2, within one run, amplifier 0 decided 1 at
  -6.3 mV right after a pulse that had decided 1, while the first pulse of a run decided 0 at
  -6.4 mV and -3.8 mV, and the -8 mV resolve pulses kept landing 1.7 to 2.5 mV short of their
  target. The amplifier itself kept a memory of its last decision (see "Each decision biased
  the next" above), which the latch resets and stop switches remove.
- **A trip point that moved with the pulses around it.** Two hand runs of sa_trim at tt, samples
  1 and 2, once with the old searches and once with a first version of the two-run searches
  (tree ladder, same draws), gave the same codes, and the residuals at VDD and at the read
  common mode moved by 0.2 mV or less for 15 of the 16, but amplifier 2 of sample 2 at VDD moved
  from -1.08 mV to +0.12 mV: the old runs had it decide 1
  at -1.06 mV, the new ones 0 at -1.36 and -0.57 mV, each as the first pulse of a run. The cause
  is not traced; the first pulse of a run starts from the operating point, and the other
  amplifiers' pulses, which differ between the two schemes, share VBN and SAE with it. The
  worst residual of the CI run of commit 893ade6 is 2.95 mV, so a move of that size is inside
  the 4 mV row, but not by much.

- **Device probes on the extracted netlist.** sa_range read the main and auxiliary devices' Vth
  and the tail current as ``@n.xsa0.xmmain_p...`` vectors, which the extracted netlist does not
  have, so every corner stopped with "no such vector" once the benches took the layout. The bench
  now reads them from kit devices of the same size on copies of the drawn devices' terminal
  voltages (drain_p, drain_n, src_main and src_aux are labelled in the layout). The tail figure is
  the tail source's current on VBN 100 ps after SAE over that on VBN held at its value before
  SAE, both at 0.3 V of drain.

- **Decisions out of order at sf_hot.** In the CI run of commit 125bce8, four of the 16 sa_trim
  samples at sf_hot (1, 2, 10 and 16) stopped: near the trip point the search saw decision 0
  above decision 1, by 0.33 to 0.46 mV (sample 1: 0 at -1.207 mV, 1 at -1.537 mV), which it
  refused as a broken search, so residual_offset had no value there. An overlap that small is
  the resolution of the trip point, not a comparator that switches twice. The search now takes
  the middle of an overlap no wider than its tolerance (1 mV for the trip points at the found
  code, 4 mV for the untrimmed offset) as the trip point and is done; a wider overlap still
  stops it. Rerun at sf_hot (``signoff sim``, commit of this fix): sample 1 gave 1.372 mV, the
  middle of its overlap. In the CI run of commit 6adcd67 every one of the 80 samples gave a
  figure, worst 3.32 mV (fs_hot sample 14).
- **Operating point failed at sf_hot, sample 5.** The fifth sf_hot sample of the same CI run
  stopped in the calibration deck with "Transient op failed, timestep too small": gmin
  stepping, source stepping and the transient operating point all failed with the default
  solver, and again with 500 iterations and 100 gmin and source steps. With KLU the operating
  point converged at once. On trip run 0 of sample 2 at tt, KLU gave the same differentials at
  SAE and the same latch imbalances to the microvolt, in 14 % less CPU (35.1 against 40.8 s). The
  sense-path decks of sa_trim (the calibration and the trip runs) now use KLU; sa_range and the
  macro's decks keep the default solver, on which they run through.

Calibration loop
----------------

- **d_cosim bit order.** d_cosim maps the first node of a vector to its most significant bit,
  on inputs and outputs alike, which is the reverse of a port list read left to right from bit 0.
  Every vector in the macro and the benches lists its most significant bit first.
- **d_cosim output delay.** Besides the bridges, d_cosim itself delays its outputs by 1 ns by
  default, a fifth of the clock period. The instance sets ``delay=20p``.
- **Wrong codes with loose time steps.** With reltol=1e-3 and trtol=7, a nominal calibration
  ended at code 31 on all four amplifiers, and its decisions alternated from cycle to cycle at a
  fixed code. With reltol=1e-4 or with trtol=1 it ended at code 15, as it should for a
  half-step-low trial on an amplifier without offset. The simulator options are now
  reltol=1e-3 and trtol=1 (ngspice forces trtol to 1 anyway once XSPICE bridges are present).

Tools and flow
--------------

- **Checkerboard runs over 25 minutes.** Four parallel runs of 16 words (84 cycles each) read
  all 512 bits right at tt but took 31 minutes each, over the 25 minutes allowed for one run.
  Memory traffic of four large simulations side by side slows each by about half against the
  14.8 s a cycle measured alone. The bench now runs eight parts of 8 words (52 cycles each),
  four at a time. Its first four parts read all 256 bits right at tt, but took 25.5 to
  26 minutes with ten simulations sharing the eight cores, so the margin to 25 minutes depends
  on what else runs beside it. Eight copies of a 30 ns macro run side by side on the eight cores
  took 142 to 149 s against 140 s alone: the slowdown came from more simulations than cores.
  The bench now starts one part a core, all eight at once.
- **CI over 100 minutes.** The CI run of the whole first cut took 6,286 s. The sense-amplifier
  samples (80 of them, about 5 CPU-minutes each) held the cores for most of it, and the
  checkerboard, whose row signoff starts last, then ran its two waves of four parts on half the
  machine. The fix runs all eight parts at once. The CI run of commit 73a6563 then took
  4,546 s, the eight parts 19 to 20 minutes each; the 60 minutes aimed at are still missed,
  because the 80 sense-amplifier samples alone hold the eight cores for about 50 minutes.
- **KLU solver stopped macro_read.** ngspice's KLU solver ran a sense-path calibration 16 %
  faster with the same codes, but in CI it stopped macro_read at ff_hot at 25.9 ns with a
  timestep too small, where the default solver had run that corner through. The options kept
  the default solver. On the design of commit 6346503 (tree ladder, drawn sense amplifier,
  with the sense-path changes of the next commit) macro_read at ff_hot ran through with KLU in 18.0
  minutes, beside the same run on the default solver, which took 30.2 minutes, and both printed
  the same figures to the last digit (access 0.876 ns, read power 566.54 uW, standby 3.4386 uA).
  With KLU, macro_read then ran through at tt, ss_cold, sf_hot and fs_hot (tt figures equal to
  the default solver's to the last digit) and the checkerboard read 512 of 512 bits, twelve
  runs side by side on the eight cores. Every deck of signoff/ophel_macro.toml now uses KLU.
- **sa_trim over its CPU budget, attempts 1 to 3.** Finding 21 of the design review asks for
  at most 90 s of CPU a sample; the CI run of commit 125bce8 measured 256 s (tt) to 302 s
  (ss_cold), and CI took 92.6 minutes. Attempt 1 (above, under Sense-path benches) ran the wake
  cycles at a 2.5 ns period and interpolated the trip points, from about 330 s to 250 to 264 s.
  Attempt 2 looked for the cost. ngspice's accounting of trip run 0 of sample 2 at tt (one
  thread, alone) gives 1,063 time points, 4,759 Newton iterations and 20.0 s of device load in
  26.1 s of transient analysis, so the kit's PSP devices set the cost. With the PMOS trees of the
  four trim DACs taken out of a copy of that run (560 of about 1,270 transistors), it took 15.0 s
  instead of 36.9 s. A voltage-mode R-2R DAC of 35 transistors, fed from the same rppd divider,
  was tried in a hand deck at tt in place of the trees: the R-2R loads the divider's taps with a
  current that changes with the code, and the step of TRIMP - TRIMN ran from 2.2 to 10.7 mV with
  30 kohm units, and from 5.1 to 6.1 mV even with ideal 300 kohm resistors, against a constant
  6.08 mV for the ladder. Taps stiff enough would need about twenty times the ladder current, so
  the ladder and its trees stay. A decoded one-hot selector needs 32 switches an output plus a
  decoder, more transistors than the tree. Attempt 3 tried simulator settings on the same trip
  run: a largest step of 200 ps saved 14 % but moved the differentials at SAE by up to 0.08 mV;
  trapezoidal integration saved 24 % but changed the latch traces by up to 0.1 V; device bypass
  changed nothing (the kit's OSDI models are not bypassed); KLU saved 14 % with the same figures
  and was taken for the sense-path decks (above). On a 40 ns run of the whole macro KLU saved
  15 % (matrix factor time 18.7 s to 6.0 s, of which device load is 128 s in 155 s); the
  macro's decks keep the default solver, on which macro_read runs through at ff_hot. A sample
  still costs more than 200 s of CPU, so the 90 s and the 60 minutes of CI stay unmet with the
  four ladders in every sense-path run; the calibration alone simulates 68 ns at about 2 s of
  CPU a nanosecond. In the CI run of commit 6adcd67 a sample took 227 to 346 s of CPU and CI
  took 91.5 minutes.
- **Trip searches in two runs, attempt 4.** The found-code searches tried two pulses 1 mV apart
  in their second run against a tolerance of 1 mV, and the trip point interpolated from +-4 mV
  was up to 0.75 mV off (tt, two samples), so most samples took a third run; the untrimmed search
  started at +-120 mV and always took three. The found-code searches now try three pulses 0.8 mV
  apart in their second run, and the untrimmed one starts at +-16 and +-48 mV and then tries two
  pulses 3.2 mV apart. The calibration deck also loads each DOUT with the kit flip-flop's D
  capacitance (2.65 fF, its largest in the typical Liberty) in place of the 34-transistor
  flip-flop, which had taken about a tenth of the calibration's CPU. Two samples at tt took 233
  and 268 s, against 250 s before: a pulse costs about 5 s and a run only about 8 s more, so the
  pulses, not the runs, set the cost, and the saving was small.
- **Segmented trim DAC, attempt 5.** The two 5-bit PMOS trees of the trim DAC (165 transistors,
  four of them in every sense-path and macro run) were replaced by a segmented DAC of 41:
  TRIMP takes one of eight coarse taps 8u apart through a three-level tree on C4 C3 C2, and
  TRIMN one of eight fine taps u apart through a three-level tree on C1 C0 and CAL, so
  TRIMP - TRIMN = (2k - 31 - CAL)u still holds by construction. The coarse taps are eight unit
  resistors apart, so the ratios hold at every corner. A first cut with narrower switches on the
  TRIMN tree moved the code-16 offset from -3.4 mV to about -7 mV at every corner, because the
  two outputs recovered at different rates from the auxiliary pair's kick at SAE; both trees now
  have the same 1 um switches and depth. One sa_range trip run at tt took 11.0 to 11.8 s against
  24.3 to 25.6 s with the trees, and sa_range at five corners printed trim ranges of 35.38 mV
  (ff_hot) to 41.64 mV (fs_hot) and trim steps of 2.58 to 2.88 mV (2.68 to 3.06 mV before). The
  common mode of TRIMP and TRIMN now moves with the code (856.7 to 945.5 mV at tt), which takes
  the auxiliary pair's saturation margin at the decision down by about 100 mV, to 64.8 mV at
  fs_hot, and the auxiliary gates sag less at SAE (41 mV at code 31 against 111 mV at tt). In the
  CI run of commit 893ade6 a sample took 108 to 172 s of CPU (means 121 s at fs_hot to 148 s at
  ss_cold), the calibration 58 to 93 s of it, and every one of the 80 ended within 2.95 mV.
  With KLU in the macro decks as well, CI took 53 minutes. A sample is still over the 90 s
  aimed at: the calibration alone simulates 68 ns at about 1 s of CPU a nanosecond, and the
  trip runs need 18 pulses of about 3 s each.
- **CI verdict read from the wrong line.** .ci/run took the last line of its signoff log as the
  verdict, but the step wrapper had written its own exit line after signoff's, so a SIGNOFF OPEN
  run failed CI with exit 1. .ci/run now writes only signoff's output to the log, reads the
  verdict from its last line and also checks signoff's exit status.
- **xschem took only the last --tcl.** Two ``--tcl`` options on one command line dropped
  ``top_is_subckt``, and the netlists came out without their .subckt line. The Makefile now
  passes both settings in one option.
- **Library name from vlnggen.** ``ngspice vlnggen`` names its library after the first Verilog
  file it gets. The Makefile links the wrapper as ``calibrator_cosim.v`` so that the library is
  ``calibrator_cosim.so``.
- **cparasitic in hand runs.** The kit's wire capacitor needs the cap corner library, so a hand
  deck without ``cornerCAP.lib`` stops at parse time.
- **Vector lost after a plot change.** A ``$&`` reference in the control block read a vector of
  the previous plot after ``op`` opened a new one. The benches now compute every value before
  they change plot.
- **PMOS pin positions.** The kit's PMOS symbol has its source at (20,-30) and its drain at
  (20,30), the reverse of the NMOS symbol. The schematics follow the real pins.
- **Parameters in control-block measures.** ``meas`` inside ``.control`` rejects parameter
  expressions, so the block decks use netlist ``.meas`` lines where a level depends on VDD.
- **stderr inside parsed output.** ngspice notes on stderr landed inside echoed figure lines.
  The sense benches write stderr to a file of its own.
- **Kit cells in command benches.** signoff's header for a command bench carries the models but
  not the kit's standard cells, so the sense-path decks include the kit's cell netlist
  themselves.

- **CI over 60 minutes with the pause run.** The CI run of commit d85e61a passed but took
  3,805 s on this machine. The pause run that times the reads after idle cycles cost 36 CPU
  minutes over sa_trim's 80 samples (27 s a sample), and the whole run 479 CPU minutes. A trip
  run and a calibration of the same sample took 30 and 88 to 93 s of CPU, alone on the machine,
  with either the present or the earlier amplifier, so the amplifier itself costs no more than
  before, and the calibration took 51 to 67 s a sample in the CI run of commit e69e760 (48
  minutes) on the machine of that day. The pause run is now made only at ss_cold, the corner of
  the resolve_after_idle row. The CI run of commit d957d01, with that cut, printed the same
  figures but took 4,526 s: every run took about a fifth longer than in the run before it on the
  same machine (sa_trim's calibrations 80 to 123 s against 62 to 105 s, the checkerboard's parts
  24 minutes against 20.5), 572 CPU minutes in all. CI stays over its 60 minutes on this machine,
  and no cut that keeps every check whole has been made yet. The largest single costs are the
  calibration in each of sa_trim's 80 samples (80 to 123 s) and in each of the checkerboard's
  eight parts (19 of its 52 cycles).

Model, logic and flow
---------------------

- **Icarus and SystemVerilog parameters.** Icarus 13 refused to pass a ``parameter string`` from a
  testbench to the model ("Unable to bind variable"), has no unpacked array parameters, no
  associative arrays indexed by string, and compared ``string`` variables in a ``case`` as
  zero-width vectors. The model's TABLE parameter is untyped, its names sit in a string array
  filled at time zero, and names are matched with ``==``. In the gate-level run of the flow,
  ``$isunknown`` of a concatenation of three netlist ports returned 1 with every bit known, so
  each port is tested on its own.
- **Clock tree ahead of the clock gate.** With the clock gate in the RTL, the stock clock-tree
  builder buffered CLK ahead of the latch and the AND gate and padded the latch's branch with
  delay buffers, and those eight buffers kept toggling after READY: 68 uW of the calibrator's
  112.7 uW at tt. The tree is now built on gated_clk only (``-clk_nets gated_clk``).
- **Decisions toggling the search logic after READY.** In continuous reads DOUT toggles, and the
  flow's input buffers and about six gates on each decision followed it: 44.9 uW with the tree
  mended, 8.7 uW with DOUT held. The calibrator now takes the decisions through an AND with CAL
  that synthesis keeps (``(* keep *)``), and the flow buffers outputs only, so the decisions
  reach four gates. The routed calibrator then draws 15.7 uW after READY (``make flow``), against
  the plan's 5 uW for leakage and the gate. The clock gate's latch makes 8.7 uW of it, of which
  OpenSTA adds 5.66 uW by summing the Liberty's unconditional internal-power group on top of the
  conditional one (seen in its power debug output), and the four input gates most of the rest.
- **fault_aux_tail_ratio not caught by the model's residual.** With the untrimmed offsets of the
  model calibration at -30, -8, +5 and +30 mV with the systematic part included, the planted
  fault left residuals of 0.95 and 1.55 mV at ff_hot, where the fault takes the trim range to
  25.43 mV. The systematic offset (-3.6 mV there) lies inside those offsets, and the reach from
  it is 29.05 mV up and 28.45 mV down. The trim range row measures from zero input on an
  amplifier without mismatch, so what it must cover is an amplifier's own offset. model_trim now
  gives its four amplifiers own offsets of -30, -8, +5 and +30 mV on top of the systematic one,
  and the fault leaves 4.52 mV at ff_hot and 4.07 mV at tt (CI run of commit e69e760).
- **Decision noise larger than the review's estimate.** sa_noise gives 0.79 (ss_cold) to
  1.19 mV (ff_hot) of input-referred noise for a decision, an estimate from .noise. The
  review's 0.4 mV took 15 fF on each drain, where the drains carry about 31.5 fF, and it left out
  the trim DAC. At tt the PMOS switches of the DAC's trees make 57 % of the preamplifier's noise
  power at 100 MHz, the main pair 28 % and the auxiliary pair 14 %. With that noise on every
  decision of its calibration, the model leaves up to 2.65 mV (ff_hot, CI run of commit e69e760)
  on the four amplifiers of model_trim, against 1.3 to 1.4 mV for half a step, and 0.2 % of
  1,000 amplifiers end beyond 4 mV at ff_hot and sf_hot (``make yield``, model). The noiseless transistor calibration of
  sa_trim does not see it. Capacitance on TRIMP and TRIMN or wider tree switches would lower
  it; not tried yet.
- **Operating point of the model bench's read.** The three-cycle read of the core spent 37 s of
  its 82 s in the operating point. ``.nodeset`` was faster, but gmin stepping drops nodesets and
  left every bitcell at its metastable point. The deck keeps ``.ic`` and sets
  ``.option noopiter``, and the operating point takes about 25 s.
- **First read late from registers at 0.** Started with every register at 0, the first read's
  wordline came 26 ps late, because the CE register rising gated WLEN. The read now starts as if
  word 0 had just been read, with CE registered high.
- **Standby not settled.** The ladders charge for over 10 ns once their foot opens, so a settled
  current was never reached (0.076 uA 25 ns after SLEEP at tt, still falling). The model bench
  takes macro_read's window, and the standby figures of both benches still hold part of that
  charge.
- **Planted faults built side by side.** In the CI run of commit ae54753 the two entries of
  fault_aux_tail_ratio built their copies' layouts at the same moment, and one build stopped in
  the kit's PCell library with "No such file or directory: '/tmp/via_stack_code_pre.py'": the
  library writes and deletes that file under a fixed name in the temporary folder. The layout
  rule now runs the script with TMPDIR in build/gds/tmp, so each copy has its own, and three
  pairs of builds side by side in two copies ran through.
- **sa_range's trip points in fewer runs.** With four planted faults, three of which rerun sa_range
  or model_trim at five corners on two cores each after every other check, the bisection of ten
  single-pulse runs a corner set the end of CI. The search now bisects until an amplifier has a
  traced pulse either side of its trip point and then tries the zero crossing of the latch
  imbalance between them, down to a bracket of 0.05 uA (about 0.45 mV): seven or eight runs in
  place of ten at every corner, and 48 s of CPU a corner in place of about 65 s. Trim ranges moved
  by under 0.06 mV and trim steps by up to 0.09 mV (fs_hot 2.88 to 2.97 mV), within the two
  searches' resolution.
- **sa_noise deck.** The transient's ``save`` list carried over to ``.noise``, which then saved
  nothing, until ``delete all``; holding the replica node at its mid-window value fired the latch
  in the operating point, so it is held at VDD; the inductor that holds VBN shorted it to a source
  not set yet, until a series resistor switched by ``alter`` was added; numpy 2 has no
  ``np.trapz``.

Layout
------

These were met while drawing the sense amplifier with ``layout/sense_amp.py``.

- **Via1 off the 5 nm grid.** The via centres along the tie strips came from a division and
  landed on 1 nm steps, and the kit's deck flagged 160 vias. The script now snaps every via and
  contact centre to the 5 nm grid.
- **Wire loads in the LVS schematic.** signoff refuses the schematic's ``cparasitic`` wire loads
  (``XCw_*``) in LVS as ideal elements. While the layout was drawn, LVS ran against a build copy
  of the netlist without them and matched 32 devices and 10 ports. The schematic no longer holds
  them, and LVS compares the layout with ``build/netlist/sense_amp.spice`` directly.
- **Long wiring in the first cut.** The first routing ran every net on Metal2 tracks as long as
  the row to Metal1 spines beside the rows. Extraction gave 18 to 44 fF a node against 0.3 to
  0.6 fF estimated in the schematic, and a strong imbalance at first (lat_n to OUT 10 fF against
  0.14 fF for lat_p to OUT_B), so +8 mV and -8 mV resolved the same way. With the two sides of
  each pair on adjacent tracks of equal length the pairs matched within about 2 %, but +8 mV
  still took 1.20 ns at tt and 0.81 ns at ff_hot, -8 mV resolved the wrong way, and at ss_cold
  neither side resolved within 1.85 ns of SAE (322.6 ps at tt for the schematic). The block was
  redrawn compact.
- **Compact layout.** We redrew the block in signal-flow order with local straps. The tails and
  switches sit under the input pair (A B B A, with the auxiliary pair on the same diffusion and
  a dummy at each end). The drains go straight up on two short Metal2 tracks to the resets and
  isolation switches. The latch, the output inverters and the replica chain are PMOS/NMOS
  columns that share their gate poly across one 1.2 um gap, and the replica chain is linked in
  Metal1 inside that gap. Each SAE switch sits between its stop switches on shared diffusion,
  so stop_main and stop_aux carry almost no wiring, and each latch reset shares its drain with
  the isolation switch. The block is 418 um2 against 2,321 um2 for the first cut.

  Extracted wiring (``signoff extract``, sum of the C elements on each net):

  ============  ======  =========
  Net           fF      Aimed at
  ============  ======  =========
  drain_p       2.10    3
  drain_n       2.17    3
  lat_p         3.03    2
  lat_n         3.19    2
  fire          2.86    2
  rep           0.83    1.5
  sharp2        6.39
  stop_main     0.86
  stop_aux      0.25
  ============  ======  =========

  The resolve bench takes VBN from a resistor, two diodes and a MIM capacitor in the deck, so the
  row holds the amplifier alone. Resolve time for +-8 mV (``signoff sim``, ps):

  =========  =========  ======
  Corner     Schematic  Layout
  =========  =========  ======
  tt         319.7      325.3
  ss_cold    565.4      575.3
  ff_hot     228.7      262.3
  =========  =========  ======

- **Latch and fire wiring above the estimate.** lat_p, lat_n and fire stay about 0.9 to 1.2 fF
  over the 2 fF aimed at. About 1 fF of each latch node is coupling to the other latch node and
  to lat_tail, mostly between the strips and gates of the cross-coupled devices. fire runs 7 um
  on Metal2 from the replica chain to the isolation switches. lat_p, lat_n and fire rose by 0.13
  to 0.19 fF against the layout before the latch resets, which widened the row by 0.4 um on each
  side.
- **Long sharp2 wire.** sharp2 leaves the replica chain in row 3 and runs about 22 um (Metal1
  down the left of the pair row, then a Metal2 track under row 1) to the three stop switches,
  which gives 6.4 fF. The resolve time is met at every corner, with 25 ps to spare at ss_cold.
- **Offset of the drawn amplifier.** With the compact layout, sa_range printed a code-16 offset
  of -4.9 mV (ss_cold) to -8.2 mV (ff_hot) against about -1.3 mV for the schematic, and the
  ladder step had to grow by a quarter to keep 30 mV of trim range. Runs of bench/sa_range.py at
  tt without mismatch, on copies of the extracted netlist of the CI run of commit 125bce8, traced
  it (offset_code16_mv): as extracted -6.19 mV; without the capacitors between signal nets
  -7.24 mV; without any extracted capacitor -1.45 mV; without the signal-net capacitors and with
  0.216 fF added from lat_p to VSS -1.79 mV; with 0.072 fF added to drain_p instead -6.68 mV, and
  0.169 fF to OUT -7.24 mV. The cause is the latch nodes' wiring to VSS: 1.74 fF on lat_n against
  1.52 fF on lat_p, about 25 mV of offset a femtofarad. lat_n's Metal2 track is the upper of the
  two above row 4, 0.35 um from the Metal1 of the substrate tie, and its drain strip and gate
  riser reach up to it (swapping the tracks moved the excess to lat_p). The tie now starts 0.5 um
  higher, and lat_p's drain strip and gate riser rise to the upper track as lat_n's do: lat_p
  1.56 fF and lat_n 1.65 fF to VSS and VDD (3.13 and 3.16 fF in all), and the offset at tt -3.38 mV
  in the same hand run (-3.10 mV with the tie 1.0 um higher). The block is 428 um2. Alone
  (``signoff run signoff/sense_amp.toml``) +-8 mV now resolves in 308.4 ps at tt, 550.9 ps at
  ss_cold and 220.4 ps at ff_hot. The remaining 0.09 fF to VSS on lat_n is not traced.

Crossings
---------

The crossings of the specification's ranges are run by ``make crossings`` (see the Crossings
note). On commit 88d9419 macro_read ran through at all five crossings with every row met, and
on commit 771dc54 (extracted sense amplifier with balanced latch tracks, the longer ladder step
and the two-stage sae_delay output) every bench ran through at every crossing with every row
met. Two findings of the first run are below.

- **Timestep too small at ss, 1.08 V, 85 C.** On an earlier commit macro_read stopped at this
  crossing with "timestep too small" at 42 ns, during calibration. On 88d9419 the same crossing
  runs to the end (access 2.01 ns, 16 calibration cycles, all bits right). The commits between
  replaced the sense amplifier with the integrating preamplifier and its replica-timed isolated
  latch, and returned the benches to ngspice's default solver. The earlier commit was not rerun,
  so which change removed the stop is not known.
- **Small split at ff, 1.08 V, 85 C.** The smallest data-line split at SAE is 32.1 mV (address 32,
  bit 2), and every read at this crossing lies between 32.1 and 36.4 mV, close to the 30 mV
  below which macro_read fails. At ff, 1.32 V, 85 C with wcs passives it is 34.9 mV, against
  43.1 to 60.4 mV at the other crossings. The waveforms of bit 2 show why. At the fast
  crossings SAE comes 53 to 86 ps after the split first reaches 5 mV, against 134 to 177 ps at
  the slow ones, because the inverter chain of sae_delay speeds up with the devices. Heat then
  lowers the cell current, and the split grows at about 480 mV/ns at ff_hot_low against
  900 mV/ns at ff_cold_high. We propose to time SAE from a replica bitline, or else to add
  delay to sae_delay and check the access time at ss_hot_low (2.01 ns against 2.5 ns), before
  the corners count as closed. On commit 771dc54 the smallest split at ff_hot_low is 54.2 mV and at
  ff_hot_wcs 51.4 mV, after sae_delay gained its 0.9u/0.45u stage before a 6u/3u output stage;
  access at ss_hot_low is 2.02 ns. No replica bitline was added.
