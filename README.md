# wheelencoder-frontend

wheelencoder-frontend is a hard macro in IHP SG13G2 that forms one count-track channel of an optical incremental encoder. Two antiphase photodiode currents enter a fully differential transimpedance amplifier (TIA) of 100 kOhm. CMOS track-and-hold switches sample its output onto a two-stage, dual-clock, fully differential dynamic comparator, which compares it with a differential threshold 62.5 million times a second and holds each decision in a NAND SR latch as the static bit Q. After every power-down release the channel calibrates its own offset once with the LED off. A state machine in standard cells steps two 6-bit counters that switch binary-weighted load trim on the comparator's two first-stage latch nodes until the decision flips, and ready then rises.

```
 iinp ──┬────────┐                  vthp vthn
 (PD)   │ wef_tia├─ tiap ─┐           │    │
 iinn ──┴────────┘─ tian ─┤     ┌─────┴────┴────────────┐
            ▲ vocm        └────►│ wef_trackhold (cal)   │
            │                   ├───────────────────────┤
 pd ──► wef_bias ── bias_ok     │ wef_comparator        │── q, qb
            │          │        │  wef_bank  wef_bank   │
            │          │        └─▲────▲──────▲─────────┘
            │          │   dp[5:0] dn[5:0]   clk1 clks trk trkb
 clk ─► wef_clockgen ◄─┴──────────┼───────────┘
                     trk ──► wef_calctrl (RTL) ──► ready, cal
```

## Results

The table gives the figures of the last full `.ci/run` whose rows were read, that of e99b903 on a clean clone (signoff run of signoff/frontend.toml and signoff/core.toml). Core SIGNOFF PASS; the frontend run had every row met or listed, and failed only because the pending row of function had nothing left under it, since function found no wrong sample at any corner. That row is removed, and the `.ci/run` of 5d15c69, 5e36f7d, e53a7cf and 5d08967 were green with the same figures (frontend SIGNOFF OPEN with only listed rows failing, core SIGNOFF PASS). Every bench that holds the core takes it from its extracted layout, and the bias, TIA and clock generator are schematics. The offset bench drives the threshold pins through 10 kOhm and 10 pF each, the source for which the release delay is sized (doc/notes, threshold gates' drive lines and the REF hold nodes). Rows marked open are in signoff/pending with their reasons.

| Row | Worst figure | Limit | Worst at | Source | Status |
|---|---|---|---|---|---|
| cal_converges | 1 | 1 | every corner and stray sign | extracted core | met |
| function_typical (wrong Q samples over one encoder period) | 0 | 0 | tt | extracted core | met |
| function | 0 | 0 | every corner and stray sign | extracted core | met |
| wake_time (pd release to ready) | 1.30 us | ≤ 2 us | ss_cold, +200 nA (0.90 us the shortest) | extracted core | met |
| residual_offset | 1.02 mV | ≤ 1.5 mV | ff_hot, -200 nA (0.19 mV the smallest of six runs) | extracted core | met |
| residual_offset_mismatch (8 samples, both stray signs) | 1.01 mV | ≤ 1.5 mV | tt, -200 nA, sample 1 (0.06 mV the smallest of 16 runs) | extracted core | met |
| residual_offset_stiff_threshold (project row, threshold pins through 1 Ohm) | 0.77 mV | ≤ 1.5 mV | tt, -200 nA (0.15 mV with +200 nA) | extracted core | met |
| trim_range_pos, trim_range_neg | 57.7 mV, 58.1 mV | ≥ 40 mV | ss_cold (77.5 and 77.9 mV at ff_hot) | extracted core | met |
| trim_step (project row) | 1.49 mV | ≤ 1.35 mV | ff_hot (1.41 at tt, 1.14 at ss_cold) | extracted core | open |
| trim_step_min (project row, smallest of six carries) | 0.79 mV | ≥ 0 | ss_cold (1.05 at ff_hot) | extracted core | met |
| trim_direction (project row, first carry of either bank) | 0.79 mV | ≥ 0 | ss_cold (1.05 at ff_hot) | extracted core | met |
| decision_time (clk1 to Q) | 1.42 ns | ≤ 1.5 ns | ss_cold (1.06 at tt) | extracted core | met at tt, ss_cold and ff_hot, failing at ss and ff at 125 C and 1.08 V (2.36 and 1.61 ns, crossings run of a482e00), listed |
| decision_time in signoff/core.toml (reltol 1e-4) | 1.41 ns | ≤ 1.5 ns | ss_cold (1.06 at tt) | extracted core | met at tt, ss_cold and ff_hot, failing at ss and ff at 125 C and 1.08 V (2.36 and 1.61 ns, crossings run of a482e00), listed |
| kickback | 0.0023 mV | ≤ 0.5 mV | ss_cold | extracted core | met |
| powerdown_current | 4.41 uA | ≤ 5 uA | ff_hot | extracted core | met |
| active_power | 0.67 mW | ≤ 1.2 mW | tt | extracted core | met |
| tia_dm_phase_margin | 64.7 deg | ≥ 60 deg | ff_hot (71.7 the largest) | schematic | met |
| tia_cm_phase_margin | 56.5 deg | ≥ 50 deg | ff_hot (63.4 the largest) | schematic | met |
| bias_startup (later of ibias and icmp, after release and after a 1 us ramp) | 103.1 ns | ≤ 300 ns | tt (98.1 at ss_cold) | schematic | met |
| tia_startup | 202.7 ns | ≤ 500 ns | ss_cold, -200 nA (141.7 the shortest) | schematic | met |
| tia_bandwidth (project row, the model's TIA) | 7.04 MHz | ≥ 5 MHz | ss_cold (20.6 at ff_hot) | schematic TIA, extracted core as load | met |
| threshold_cm_error (project row) | 12.5 mV | ≤ 1.5 mV | ss_cold (4.9 at tt, 0.43 at ff_hot) | extracted core | open |
| threshold_at_ready (project row) | 1.22 mV | ≤ 1.5 mV | ss_cold (1.15 the smallest) | extracted core | met |
| noise_to_step (project row, an estimate from .noise) | 0.880 | ≤ 0.5 | ff_hot (0.716 at ss_cold) | extracted core | open |
| model_agreement | 1 code | ≤ 1 | tt (0 at the other corners) | model against the extracted core | met |
| logic_bench, logic_reset | 0, 0 | 0 | | RTL in Icarus | met |
| logic_route, logic_setup_slack, logic_hold_slack | 0, 4.70 ns, 0.097 ns | 0, ≥ 0, ≥ 0 | slow corner for setup, fast for hold | routed logic | met |
| residual_offset_stretch, residual_offset_mismatch_stretch | 1.02 mV, 1.01 mV | ≤ 0.75 mV | ff_hot, tt | extracted core | missed (stretch, gates nothing) |
| decision_time_stretch | 1.42 ns | ≤ 1 ns | ss_cold | extracted core | missed (stretch, gates nothing) |

The drawn core is DRC clean and matches its schematic in LVS (192 devices, 105 after parallel devices are merged), and signoff/core.toml ended SIGNOFF PASS in the `.ci/run` of e99b903, with its planted fault bank_unit_gate_open caught by LVS. The four planted faults of signoff/frontend.toml were caught in that run: bank_bits_reversed and bank_codes_swapped by trim_direction (-16.4 and -1.10 mV at ff_hot), tia_feedback_cap_large by tia_bandwidth (0.54 MHz at ss_cold) and logic_counter_63 by logic_bench (911 failures).

The function rows judge each Q against the TIA difference read where trkb starts to rise, before the switches' own turn-off charge reaches the TIA output, and the comparator resets in S3, before track, so that the input quad gives its gate charge back to the hold capacitors before they meet the TIA and the 10 kOhm threshold source. The trip at ±100 mV was last found before the threshold gates' drivers were mirrored, 3 to 7 mV past the threshold at ff_hot at either sign, from the switches' turn-off charge and the trim load weighed more at ±100 mV (doc/notes, wrong count-bit samples at the ±100 mV threshold); it has not been found again since. make crossings ran once at the five corners between the sign-off ones, on the design of a482e00 with clk1 on S2 and S3; its results, misses included, are in doc/crossings.md, and it has not been run on the present design.

## CPU time

The whole-channel decks run with one ngspice thread each, at reltol 1e-3 and with trtol kept at 7 beside the XSPICE logic (doc/notes, XSPICE devices and the truncation-error tolerance). Every bench that holds the core simulates its extraction without the 62 dummies whose terminals all lie on one net, and with the fingers of one size on the same four nets merged into one instance with m fingers and their mean diffusion areas (`make extracted`, layout/merge_parallel.py), which leaves 83 transistor instances of the extraction's 250 transistors. The kit's models multiply every current, charge and junction area by m and scale the mismatch by 1/sqrt(m), so the circuit is the same, while each mismatch sample draws one offset for a merged device where it drew one a finger. A trip deck of the trim bench at tt ran 2.4 times faster with the merged extraction (30.5 against 74.2 CPU seconds, the same twelve decisions), and a 0.5 us window of the wake deck at tt 1.5 times faster (89 against 134 CPU seconds), both run here side by side on the extraction of 68b69a2. The trip decks read q 4 ns after clk1 rises instead of 7 ns, which gave the same 23 trips at ss_cold in 22% less CPU, and the power-down bench averages from 0.8 to 1.8 us instead of 2.3 to 3.3 us, since the supply current is flat to 0.1% from 0.5 us after pd rises.

Each `.ci/run` below ran on a clean clone on this machine (8 cores, nothing else running), with an empty HOME and a copy of shared/ beside it, and its wall and CPU time (user plus system of .ci/run and every process under it) were taken by /usr/bin/time.

| Commit | Wall | CPU | Result |
|---|---|---|---|
| 74a069a | 69 min (4129 s) | 533 min | green: frontend SIGNOFF OPEN (only listed rows failing), core SIGNOFF PASS (1571 s) |
| 0f025e2 | 74 min (4429 s) | 566 min | failed: residual_offset had no value at ss_cold (the shorter offset schedule, since withdrawn); core SIGNOFF PASS (1302 s) |
| 3b01627 | not seen to end | not recorded | started as the last run of the session: core SIGNOFF PASS (1270 s); the wake, trim and 22 offset runs had ended with the figures of 74a069a (residual 0.61 and 0.68 mV at ss_cold) when the session ended at about 48 minutes into the run |
| e99b903 | 38 min (2301 s) | 286 min | failed only on the pending row of function, which had nothing left under it (removed in the next commit); every other row met or listed; core SIGNOFF PASS (598 s) |
| 5d15c69 | 44 min (2653 s) | 332 min | green: frontend SIGNOFF OPEN (only listed rows failing, every figure as in the run of e99b903), core SIGNOFF PASS (687 s) |
| 5e36f7d | 50 min (2985 s) | 370 min | green: frontend SIGNOFF OPEN (only listed rows failing, every figure as in the run of e99b903), core SIGNOFF PASS (762 s); timed by bash's `time` around `bash .ci/run` |
| e53a7cf | 56 min (3344 s) | 418 min | green: frontend SIGNOFF OPEN (only listed rows failing, every figure as in the run of e99b903), core SIGNOFF PASS (834 s); timed as for 5e36f7d |
| 5d08967 | 57 min (3417 s) | 431 min | green: frontend SIGNOFF OPEN (only listed rows failing, every figure as in the run of e99b903), core SIGNOFF PASS (881 s); timed as for 5e36f7d |

The runs of 74a069a and 0f025e2 were over the 45 minutes aimed at, though within the 120 minutes of a landing, and those of e99b903 and 5d15c69, with two more offset runs, were within them, while that of 5e36f7d, whose layout script gives the same extraction byte for byte, took 50 minutes that of e53a7cf, which changed documents only, 56, and that of 5d08967, whose layout differs only in where four port labels sit, 57: the same simulations took 286, 332, 370, 418 and 431 CPU minutes in the five runs, so the CI does not hold the 45 minutes. In the run of e99b903 the simulations were shorter one by one than in that of 74a069a: a wake run took 8 to 10 minutes against about 18 in the run of 74a069a, and the core's configuration, whose decks did not change, 598 s against 1270 to 1571 s. What made the same decks faster was not studied, so the 38 minutes are not a margin that a slower machine keeps. At 286 to 431 CPU minutes the CI would not end within 120 minutes on a machine of 2 cores, which allows 240. The CI is bound by CPU: the machine's 8 cores stay busy from the first wake runs to the faults. Summing the wall time of each simulation in the run folders of 74a069a (which overstates CPU where more than 8 processes shared the cores at the start), the offset bench took 187 minutes in 22 runs, wake 126 in 7, threshold_cm 41 in 3, the model bench 40 and the trim bench 30 (each with two workers), threshold_filter 22, kickback 20, powerdown 15 in one run, and the rest 35 together. The whole-channel runs that the locked rows call for (7 of wake, 22 of offset, 6 calibrations in the model bench and one power-down) are about two thirds of the CPU, and each simulates 1.3 to 3.5 us of the channel at about 20 timepoints a nanosecond, with device evaluation most of the cost. Raising the largest step from 100 ps to 400 ps in a 1 us window of the wake deck saved 11% of its CPU and was not adopted, since trip decks moved by up to 0.2 mV with a larger step. The former attempt of 68b69a2 to land failed after 6157 s, on a race of two layout builds in the faults' copies (doc/notes, layout builds that ran at once in the faults' copies).

## Ports

| Port | Direction | Level | Description |
|---|---|---|---|
| iinp, iinn | in | 0.47 to 0.63 V | photodiode cathodes, each diode sinks 0 to 2 uA |
| vthp, vthn | in | common mode 0.58 vdd ± 50 mV, differential ±100 mV | threshold, of which only the midpoint is used during calibration |
| clk | in | CMOS | 250 MHz, 40 to 60% duty, may run in power-down |
| pd | in | CMOS | power-down, active high, asynchronous; held high until vdd is within its range |
| q, qb | out | CMOS | count bit, valid while ready is high |
| ready | out | CMOS | low in power-down, during calibration and until Q carries a decision against the threshold; falls and stays low until the next pd release if bias_ok is lost after ready |
| vdd, vss | supply | 1.08 to 1.32 V | one supply for analog and logic |

The input convention is I(iinp) minus I(iinn), ±2 uA at full scale. pd must be held high until vdd is within its range, since a calibration that starts during a supply ramp can finish before the supply has settled (see Longer runs).

## Blocks

| Cell | File | Contents |
|---|---|---|
| wef_bias | spice/wef_bias.spice | beta-multiplier reference on rhigh with start-up, vocm divider at 0.58 vdd, icmp, the comparator's tail reference from a replica of its input device held at a fixed overdrive, with a start-up kick of its own, and bias_ok once both the reference current and icmp flow |
| wef_tia | spice/wef_tia.spice | two-stage Miller OTA with a self-cascoded tail, degenerated resistive CMFB, 100 kOhm rhigh feedback, reset clamps, an Rf bypass wide enough that the inputs follow the outputs before it opens, and a start-up branch |
| wef_trackhold | spice/wef_trackhold.spice | four transmission gates of 6 um by 0.5 um with 300 fF cap_cmim hold capacitors; during calibration the threshold gates sample while byp is high and then stay open while the cal gate holds REF+ and REF- shorted; the threshold gates' drivers are drawn as halves mirrored about the axis, so that their drive lines, which switch in operation and not in the search, couple alike to REF+ and REF- (doc/notes, threshold gates' drive lines and the REF hold nodes) |
| wef_comparator | spice/wef_comparator.spice | NMOS input quad of 20 um by 1 um on fixed-current tails under the clk1 switches, cross-coupled latch of 12 um (nmos at 0.25 um, pmos at 0.15 um), x nodes restored in track, second stage that conducts only once the latch nodes part, NAND SR latch and output buffers (see below for the departure from the specification) |
| wef_bank | spice/wef_bank.spice | 63 repeated NMOS gate-capacitor units of 0.15 um by 0.39 um, bit k of 2^k units, source and drain on the true bit |
| wef_core | spice/wef_core.spice | track-and-hold, comparator and both banks, the drawn cell (layout/wef_core.py, doc/layout.rst) |
| wef_clockgen | spice/wef_clockgen.spice | four-phase TSPC clock generator with reset: trk in S0, clk1 in S2 alone, so the comparator decides in S2 and resets in S3 while the switches are still open (doc/notes, wrong count-bit samples at the ±100 mV threshold) |
| wef_codedrive | spice/wef_codedrive.spice | the code bits' drivers into the banks, each kit buffer sized to its bit's units (buf_1 for bits 0 and 1, then buf_2 to buf_16), with their wire loads; every bench that forces codes drives the banks through it |
| wef_logic | spice/wef_logic.spice | d_cosim instance of the calibration logic with kit standard cells at its inputs and outputs and wef_codedrive on the codes |
| wef_top | spice/wef_top.spice | the macro, with the internal reset pd or, until ready, a low bias_ok |
| wef_calctrl | rtl/wef_calctrl.sv | reset synchronizer, settle counter, search state machine, two counters 1 to 62, kit clock gate, latched loss of bias after ready that holds the search in reset until pd |
| wef_channel_model | model/ | real-number SystemVerilog model of the channel around the RTL itself (doc/model.rst) |

The calibration takes the first decision as a majority of three and a candidate flip as a majority of three out of five at the same code, so that a noisy decision neither ends the search nor sets its direction. ready rises eight comparator cycles (128 ns) after cal falls, so that a threshold filtered by 10 kOhm and 10 pF on each pin has recovered from the one charge share at the end of calibration. After ready a lost bias_ok clears ready and holds it low until the next pd release, and starts no second search, since the LED is on by then.

The comparator departs from the specification in two ways. Its second stage is precharged by clk1, and clks, which the clock generator still makes, is not used inside it; and Q is held in a NAND SR latch, where the specification names a NOR latch. The NAND latch came in with the redesign that removed the comparator's memory of its last decision and brought the decision time on the extracted core within 1.5 ns at ss_cold (doc/notes, comparator memory of its last decision, and decision time with the NAND latch). A second stage reset on clks with a NOR latch has not been built or measured since, so the measured reason for keeping the present form is not yet on record.

After ready a lost bias_ok clears ready and sets the logic's outputs to their reset values (cal and byp high, both codes at 1) until the next pd, so the channel must be powered down and woken again to calibrate. A low bias_ok resets the search in every state. The flop that records a lost bias_ok is cleared only by pd, which is one reason why pd must be high at power-up (doc/notes, reset of the logic by a low bias_ok from an unknown state).

## Calibration logic

rtl/wef_calctrl.sv goes through the kit's stock OpenROAD flow on sg13g2_stdcell by the command bench logic_flow (measure/logic_flow.py, flow/), with trk as a 62.5 MHz clock that is high for 4 ns, the codes, cal and byp due 8 ns after its rise, when clk1 rises, and q arriving from the comparator up to 9.5 ns after it. pd and bias_ok are asynchronous and reach the flops through the reset synchronizer, and the flop that records a lost bias_ok has its paths cut with a written reason in flow/wef_calctrl.sdc. The figures below come from `signoff sim signoff/frontend.toml logic_flow --corner tt` at 4bcd798, on the routed block with the flow's parasitics and Liberty timing and power.

| Figure | Value | Condition |
|---|---|---|
| route violations | 0 | detailed routing and antenna check |
| worst setup slack | 4.70 ns | slow Liberty corner (1.08 V, 125 C), 5% derate |
| worst hold slack | 0.097 ns | fast Liberty corner (1.32 V, -40 C), 5% derate |
| power while calibrating | 177 uW | typical Liberty corner, 62.5 MHz clock, q toggling every second cycle |
| power after ready | 6.7 uW | typical, clock gate closed |
| leakage | 54 nW at typical, 241 nW at slow (125 C) | Liberty |

The logic's leakage is given apart from the analog power-down current of the powerdown bench, and the logic's power is not part of the active_power row, whose whole-channel deck co-simulates the logic without power. The routed logic has no LVS: the stock flow's `make lvs` for ihp-sg13g2 writes "LVS not supported on this platform" and compares nothing (doc/notes, calibration logic through the stock OpenROAD flow). The command bench logic runs the reset test in Icarus from the unknown state, the RTL against its reference search and the RTL inside the channel model with random offsets, stray light, noise, pd pulses and bias losses (measure/logic.py).

## Model

model/ holds a real-number SystemVerilog model of the channel that runs in Icarus around the RTL itself. The command bench model makes its parameters at each corner from block runs (the TIA's gain, bandwidth and offset, the trip points that the search meets with the macro's own bit drivers, and the decision noise from .noise), calibrates the noiseless model and the whole channel on transistors at both stray signs, and prints code_error. doc/model.rst describes the model and its equations, and `make model-records` runs its long records, edge-position error over thousands of encoder periods and 1,000 calibrations under noise a corner and stray sign, whose last results are in doc/model.rst and doc/model_records.csv. Those records were made with the parameters of a model bench run before its trip points moved to the search's own operating point and have not been run again since. The trip points that the model takes are found with the cal gate closed, the threshold sampled as in calibration and the input pair at the TIA's output common mode, after a decision of the search's own sign, and the shift of the held threshold with the last decision enters the model as kick_v.

## Getting started

The project needs the sign-off command `signoff`, ngspice 45 with d_cosim and vlnggen, Verilator, Icarus Verilog, KLayout with its Python module, Yosys and OpenROAD with the OpenROAD flow scripts under $FLOW_HOME, and the IHP SG13G2 kit under $PDK_ROOT. `signoff` judges every row of the specification, and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in signoff/pending.

Two commands do all the set-up on a fresh machine. Both first run `make deps`, which installs the Debian and Python packages that the project uses:

```
make channel   # whole channel at typical, from power-down release to one encoder period, prints its figures
make test      # builds the logic and the layout and passes the tests
```

`make logic` and `make logic-flow` run the logic's Icarus benches and its stock flow outside signoff, and `make model-records` runs the model bench at each corner where its parameters are missing and then the model's long records in Icarus.

CI runs `.ci/run`, which installs what it uses, builds with `make`, runs `make test`, then `signoff run` on each configuration in signoff/ (frontend.toml for the whole channel, core.toml for the drawn core), and prints signoff/pending.

## Longer runs

`make crossings` runs each block's shortest bench at the corners between the sign-off ones (ss at 125 C, ff at -40 C, ff at 1.08 V and 125 C, and the passives at the opposite corner from the transistors) and writes doc/crossings.md.

```
signoff sim signoff/frontend.toml wake --corner ss_cold --at istray=2e-7 --at tramp=4e-6 --at trel=1e-9
```

runs the whole channel from a 4 us supply ramp with pd low. It was run once on the first cut's schematic at ss_cold: no dead state, and calibration converged with ready at 3.26 us, but it finished while vdd was still ramping, so the codes it kept (1 and 8, against 51 and 1 from the pd-high start) left 34 of 101 samples wrong, all where the signal was above about 80% of full scale. A supply detector that would hold the internal reset is not built, and the case is listed in signoff/pending as supply_ramp_wake.

## Open items

signoff/pending lists every row not met and every part not built yet, each with its reason. The design failures met on the way are in doc/notes, and the findings of the design reviews with their tests are in doc/design_review.rst.
