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
  timestep too small, where the default solver had run that corner through. The options keep
  the default solver.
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

Crossings
---------

The crossings of the specification's ranges are run by ``make crossings`` (see
doc/crossings.rst). On commit 88d9419 macro_read ran through at all five crossings with every
row met, so no stop is left to mend. Two findings remain.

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
  the corners count as closed.
