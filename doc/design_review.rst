.. ------------------------------------------------------------------------------
.. design_review.rst        review findings of the strip and their tests
.. ------------------------------------------------------------------------------

=====================================
poplar-strip design review findings
=====================================

1. Findings
===========

The plan was reviewed against the specification by working concrete cases
through it. Findings R1 to R11 come from the first review of the plan, and
S1 to S3 from a second reading of it. Q1 to Q7 come from the review of the
first cut, read from its netlists, its records and a clean-clone CI run, and
from a reading of the revised filter sizing, and Q8 from the mismatch run of
the chain at ss_hot. Each row gives the failing case, its
severity, the fix that the design carries (or the reason for none) and the test
or run that covers it. Severity is high where a limit fails, medium where the
case removes the margin or makes a bench misread, and low where it only affects
a record.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Inverters biased at their own trip point keep about 0.1 V of overdrive
       at ss_cold and lose 6 to 9 dB of gm each, 11 to 17 dB over two stages.
     - high
     - Split, AC-coupled NMOS and PMOS gates on every transconductor inverter.
       The NMOS current follows the constant-gm reference of bias.
     - Benches lnta_ac and gm_if_ac print gm at the four corners
       (``make blocks``); chain.gain_db at ss_cold and ss_hot.
   * - R2
     - Three real poles near 500 MHz give 19.2 dB of shaping for 8 dB of loss,
       so rejection ends at 44.7 dB at ff_hot.
     - high
     - Four or five real shaping poles, budgeted at the corner where the poles
       sit highest.
     - lnta_ac prints lnta_ratio_db and lnta_loss_db at every corner;
       chain.reject_db at ff_hot and in the mismatch run.
   * - R3
     - Every parasitic effect lowers the centre, to 25.66 MHz (-5.4%) at
       ss_hot with three 500 MHz poles and an RF node at 1.5% of CH1.
     - high
     - CR/CH sized for the measured centre of the whole chain (12:24 units in
       the sampler, 9:9 with the 500 fF ADC load in csbpf), RF node at 1.5% of
       CH1, only the spread over corners budgeted.
     - chain.centre_mhz at every corner; sampler_pole and csbpf_pole print
       the pole angle; ``make model-sweep`` sweeps the RF-node capacitance
       (0 to 3% of CH1) and the shaping poles (+-20%) in the model
       (doc/model.md, section 6).
   * - R4
     - Leak shares sized at the wrong corner reach 0.2 at ff_hot, where
       rejection falls to 40 dB.
     - medium
     - Mixer-stage lambda at most 0.03, gm-cell stage at most 0.06, both at the
       corner of highest current.
     - sampler_pole, csbpf_pole (pole magnitude, and lambda against the drawn
       pole of the netlist's own units) and gm_if_ac (output resistance,
       lambda) at every corner. The shares missed at ff_hot stand in
       signoff/pending.
   * - R5
     - Reading z on the rising edge of p1 lands on the 2.3 dB rotation step, on
       either side by corner.
     - medium
     - z is read three quarters of an LO cycle after each rotation edge, on the
       rising edge of the sample clock if_clk that the macro gives the ADC.
     - chain prints read_spread_db (gain read at the four quarter points, tt)
       and read_margin_ps (sample edge to the nearest rotation edge, every
       corner); phases_timing prints smp_to_r_ps; the model bench prints
       read_spread_db and rotation_step_db. The spread misses the step by
       more than 0.3 dB in the model and stands in signoff/pending.
   * - R6
     - Default bridge thresholds make x between 0.1 V and 0.9 V, and Verilog
       counts every clk_seq edge twice.
     - medium
     - Every adc_bridge has in_low = in_high = vdd/2, every dac_bridge
       out_high = vdd.
     - The chain deck counts clk_seq edges to run and ready and fails unless
       they are 10 and 22; tb/sequencer_tb.sv has slow-edge cases on the
       bench clock and on the model's clk_seq (bench logic).
   * - R7
     - 3 mm of header gives 25 mV at ss_hot and costs the worst-corner margin.
     - medium
     - 4.6 mm of L = 0.3 um PMOS, step 2 of the sequence as an absolute
       15 mV window.
     - header_drop prints the drop at 10 mA; chain prints vdds_min_v at every
       corner.
   * - R8
     - A matched shunt-feedback loop may have no unity crossing or two, and a
       failed measure keeps the last loop's value.
     - high
     - Phase margin at every falling crossing, 180 where there is none, a
       failure on an empty measure or a sweep that ends above one.
     - measure/test_loops.py (zero, one and two crossings); the loops deck at
       every corner.
   * - R9
     - d_cosim has no supply pins, so the sequencer's leakage was absent from
       the sleep and power decks.
     - medium
     - The sleep and power decks run the routed sequencer from the kit's
       cell netlists on vdd, with clk_seq from the real phases block.
     - The sleep deck prints idd_on_cold_ua and idd_on_wake_ua (always-on)
       beside idd_ua, from a cold start and after a wake.
   * - R10
     - An en pulse of 5 ns releases the reset as the gated clock rises, and
       STA infers a clock-gating check with negative slack.
     - high
     - Asynchronous assert, release through two flip-flops on the gated clock,
       the en gate kept as an isolation cell with a written exception.
     - tb/sequencer_tb.sv sweeps en pulses of 1 to 20 ns over a clock period,
       on the bench clock and on the model's clk_seq, in Icarus and Verilator
       (bench logic, row logic_bench). The flow bench's timing report lists the
       clock-gating, recovery and removal checks under the en exception at
       both corners, and fails without them (doc/flow.md, section 4).
   * - R11
     - Four corners, six mismatch samples and the faults cost about 270
       CPU-minutes, 137 minutes on two cores.
     - medium
     - iip3 at tt only, faults on one-corner rows, a fixed 20 ps maximum step.
     - .ci/run prints the ngspice time of every bench from signoff's logs and
       its own wall time.
   * - S1
     - The macro had no sample clock, so after each wake the ADC sampled at
       one of four points relative to the rotation, up to 1.8 dB apart.
     - medium
     - phases gives smp, buffered, with its rising edge three quarters of an
       LO cycle after each rotation edge, brought out as if_clk.
     - The chain and twotone decks read z on if_clk.
   * - S2
     - A bias node with a microsecond time constant would keep the last four
       IF periods 2.7 dB high, so wake and gain would both pass falsely.
     - high
     - lnta got a hold port, and hold precharges every gate and coupling node
       of lnta and gm_if, so no node is left to settle on its own.
     - chain prints gain_drift_db, the gain change over the last four IF
       periods, and chain.py refuses a reference that still moves by more
       than 0.1 dB. ``make reference`` runs the wake for 2 us (Q3).
   * - S3
     - AC-coupled inverters with only a replica loop have an open-loop output
       level with a gain of 50 to 91, so 4 mV of mismatch moves an output by
       360 mV.
     - high
     - Every signal inverter has a slow DC feedback from its own output.
     - These loops are in the loops deck; the mismatch run of the chain.
   * - Q1
     - The filters were staggered (own poles 31.5 and 30.7 MHz with stand-in
       loads) and the first filter was pulled to 25.5 MHz in the strip by the
       gm_if input and the LNTA output, so the centre rested on parasitics.
     - high
     - The first filter is 20:10 units of 7.05 um with the extracted array,
       and the second 7:9 units with the 500 fF load and the gm_if output,
       each sized for its own centre loaded as in the strip.
     - sampler_pole (the first filter's pole from a kick, with lnta, gm_if,
       csbpf and the ADC load around it) is the locked row
       sampler:spec:filter1_centre on the extracted core; csbpf_pole gives
       the centre of the second stage; chain.centre_mhz at every corner;
       the offset of the strip's centre from the first filter's own pole is
       tabled in README.md.
   * - Q2
     - The wake row passed at ss_cold only against an unsettled reference;
       the second stage's gain climbed 1.2 dB through its last seven IF
       periods.
     - high
     - Each gm_if output pair has a common-mode trim on its sensed common
       mode beside the trim of its own output, so a common-mode step of
       CH1 no longer moves the outputs for hundreds of nanoseconds, and the
       own trim (Mpt 10 um, Cf 0.11 pF) takes a mismatch offset back within
       the wake.
     - chain.settle_ns and chain.gain_drift_db at every corner and in the
       six tt samples (chain.py fails above 0.1 dB), ``make reference``
       (2.1 us at ss_cold, and at tt with the first two samples, of which
       sample 1 settles slowest).
   * - Q3
     - Gain had 0.02 dB of margin at ss_hot because the reference gm falls
       by 3.1 dB (lnta) and 2.5 dB (gm_if) from tt.
     - medium
     - CR1 from 12 to 10 units and the faster own trim of gm_if; the 31 dB
       target was tried further (doc/failures/chain.md, section 4.2) and is
       listed in signoff/pending with its attempts.
     - chain.gain_db at every corner on the extracted sampler, and the six
       samples at tt; ``make mismatch`` at ss_hot and ff_hot.
   * - Q4
     - The second filter rested on vss, and with the tones at ff_hot its
       nodes went to -0.19 V, where an off switch conducts.
     - high
     - CH2 and CR2 rest on vrest, a tap at about 0.27 vdds of the hold-level
       divider in gm_if; the passband tones are back at 2 mV.
     - chain.out_min_v and chain.out_max_v at every corner.
   * - Q5
     - One chain run cost 1155 to 1520 s and CI about 254 CPU-min, beyond a
       two-core machine in 120 min, and three block benches printed no time.
     - medium
     - xtrtol at 7 with a 100 ps ceiling, a 620 ns run, every deck prints
       its time points and Newton iterations and its time before quit.
     - .ci/run prints each bench's ngspice time, points and iterations and
       their sum (measure/cputime.py); doc/failures/benches.md, section 7.
   * - Q6
     - Two suggested planted faults could not be caught: a longer mixer
       route adds a few fF that neither LVS nor the row sees, and a rotation
       reversed in one filter is followed by the model's measured pole.
     - medium
     - The layout fault is a CH1 unit of one branch wired to its
       neighbour's line; the model fault swaps the mixer phases p2 and p4
       at the sampler instance of poplar_core.
     - tests/faults/sampler_unit_swap.patch with its [[fault]] in
       signoff/sampler.toml (caught by LVS);
       tests/faults/mixer_phase_swap.patch with its [[fault]] on
       model_agreement in signoff/strip.toml.
   * - Q7
     - The mismatch run was at tt, while gain is worst at ss_hot and
       rejection at ff_hot.
     - medium
     - Six fixed-seed samples of the chain at each of those corners are a
       recorded run.
     - ``make mismatch``; its figures are in README.md and
       doc/failures/chain.md.
   * - Q8
     - The mismatch samples that fell below 30 dB at ss_hot lost gain in
       both stages: the 4 um M1 of the bias reference (5.4 mV of Vth
       mismatch) moved the strip's supply current by 6.1 % (one standard
       deviation over 24 seeds at ss_hot).
     - medium
     - The bias core is four times wider at the same current density
       (M1 16 um, Rs 500 ohm, 232 uA a branch), which halves the spread of
       nbias.
     - ``make mismatch`` at ss_hot and ff_hot; the 24-seed operating-point
       spread and the direct chain runs are in doc/failures/bias.md,
       section 5.
