# wheelencoder-frontend

wheelencoder-frontend is a hard macro in IHP SG13G2 that forms one count-track channel of an optical incremental encoder. Two antiphase photodiode currents enter a fully differential transimpedance amplifier (TIA) of 100 kOhm. CMOS track-and-hold switches sample its output onto a two-stage, dual-clock, fully differential dynamic comparator, which compares it with a differential threshold 62.5 million times a second and holds each decision in a NOR SR latch as the static bit Q. After every power-down release the channel calibrates its own offset once with the LED off. A state machine in standard cells steps two 6-bit counters that switch binary-weighted load trim on the comparator's two first-stage latch nodes until the decision flips, and ready then rises.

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

Every figure below is from the schematic (estimated wire loads, no layout yet) and was made by one `.ci/run` of commit 78948fe on a clean clone, which ran `signoff run signoff/frontend.toml` at tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C) and ff_hot (1.32 V, 125 C). The worst figure over the corners, stray-light signs and mismatch samples of each row is given. Rows marked open are in signoff/pending with their reasons.

| Row | Worst figure | Limit | Worst at | Status |
|---|---|---|---|---|
| function_typical (wrong Q samples over one encoder period) | 0 | 0 | tt | met |
| function | 0 | 0 | every corner, istray ±200 nA | met |
| cal_converges | 1 | 1 | every corner | met |
| wake_time (pd release to ready) | 1.525 us | ≤ 2 us | ss_cold, istray +200 nA | met |
| residual_offset | 1.307 mV | ≤ 1.5 mV | ff_hot | met |
| residual_offset_mismatch (8 samples, both stray signs) | 1.035 mV | ≤ 1.5 mV | tt, sample 2 | met |
| trim_range_pos | 39.45 mV | ≥ 40 mV | ss_cold | open |
| trim_range_neg | 39.33 mV | ≥ 40 mV | ss_cold | open |
| decision_time (clk1 to Q) | 3.02 ns | ≤ 1.5 ns | ss_cold | open |
| kickback | 0.0002 mV | ≤ 0.5 mV | ss_cold | met |
| powerdown_current | 2.69 uA | ≤ 5 uA | ff_hot | met |
| active_power | 0.561 mW | ≤ 1.2 mW | tt | met |
| tia_dm_phase_margin | 62.7 deg | ≥ 60 deg | ff_hot | met |
| tia_cm_phase_margin | 39.1 deg | ≥ 50 deg | tt | open |
| bias_startup | 69.6 ns | ≤ 300 ns | ss_cold | met |
| trim_step (project row) | 2.29 mV | ≤ 1.35 mV | ff_hot | open |
| threshold_cm_error (project row) | 19.96 mV | ≤ 1.5 mV | ss_cold | open |
| threshold_at_ready (project row) | 0.72 mV | ≤ 1.5 mV | ff_hot | met |
| residual_offset_stretch, residual_offset_mismatch_stretch | 1.307 mV, 1.035 mV | ≤ 0.75 mV | ff_hot, tt | missed (stretch, gates nothing) |
| decision_time_stretch | 3.02 ns | ≤ 1 ns | ss_cold | missed (stretch, gates nothing) |
| model_agreement, logic_bench, logic_reset, logic_route, logic_setup_slack, logic_hold_slack | no figure | | | open: model, logic bench and logic flow not built |

That run ended SIGNOFF FAIL, for one reason outside the table: the planted fault bank_inverted_bit is aimed at trim_range_pos, which misses at ss_cold without the fault, so the fault can catch nothing. The fault is now listed in signoff/pending with that reason. The whole CI has not been run again since that change, so no green `.ci/run` of the current commit is on record yet; a run of `signoff run --only faults` was started and stopped, since it first reruns every row without the fault.

The whole-channel wake deck at tt takes about 9.1 CPU minutes per simulated microsecond (one ngspice thread, reltol 1e-4; doc/notes, whole-channel CPU time), against the 1.6 minutes that the plan assumed. The whole CI run above took 2 h 19 min of wall time on 8 cores (8333 s, of which 7981 s in the spec check), against the plan's 31 minutes.

## Ports

| Port | Direction | Level | Description |
|---|---|---|---|
| iinp, iinn | in | 0.47 to 0.63 V | photodiode cathodes, each diode sinks 0 to 2 uA |
| vthp, vthn | in | common mode 0.58 vdd ± 50 mV, differential ±100 mV | threshold, of which only the midpoint is used during calibration |
| clk | in | CMOS | 250 MHz, 40 to 60% duty, may run in power-down |
| pd | in | CMOS | power-down, active high, asynchronous |
| q, qb | out | CMOS | count bit, valid while ready is high |
| ready | out | CMOS | low in power-down, during calibration and until Q carries a decision against the threshold |
| vdd, vss | supply | 1.08 to 1.32 V | one supply for analog and logic |

The input convention is I(iinp) minus I(iinn), ±2 uA at full scale. pd must be held high until vdd is within its range. A supply ramp with pd low is run as a separate check (see below), since the calibration that follows bias_ok may otherwise finish before the supply has settled.

## Blocks

| Cell | File | Contents |
|---|---|---|
| wef_bias | spice/wef_bias.spice | beta-multiplier reference on rhigh with start-up, bias_ok current comparator, vocm divider at 0.58 vdd |
| wef_tia | spice/wef_tia.spice | two-stage Miller OTA with resistive CMFB, 100 kOhm rhigh feedback, reset clamps, Rf bypass and a start-up branch |
| wef_trackhold | spice/wef_trackhold.spice | four long-channel transmission gates with 19 fF hold capacitors, and a cal gate that shorts REF+ to REF- only while cal is high and trk is low |
| wef_comparator | spice/wef_comparator.spice | NMOS input quad with clocked tails, cross-coupled first-stage latch, second stage on clks, NOR SR latch |
| wef_bank | spice/wef_bank.spice | 63 repeated minimum NMOS gate-capacitor units, bit k of 2^k units, source and drain on the true bit |
| wef_core | spice/wef_core.spice | track-and-hold, comparator and both banks, the cell that is to be drawn |
| wef_clockgen | spice/wef_clockgen.spice | four-phase TSPC clock generator with reset |
| wef_logic | spice/wef_logic.spice | d_cosim instance of the calibration logic with kit standard cells at its inputs and outputs |
| wef_top | spice/wef_top.spice | the macro, with the internal reset pd or a low bias_ok |
| wef_calctrl | rtl/wef_calctrl.sv | reset synchronizer, settle counter, search state machine, two counters 1 to 62, kit clock gate |

The calibration takes the first decision and every candidate flip as a majority of three at the same code, so that a single noisy decision does not end the search. ready rises eight comparator cycles (128 ns) after cal falls, so that a threshold filtered by 10 kOhm and 10 pF on each pin has recovered from the charge that calibration took from it.

## Getting started

The project needs the sign-off command `signoff`, ngspice 45 with d_cosim and vlnggen, Verilator, Icarus Verilog and the IHP SG13G2 kit under $PDK_ROOT. `signoff` judges every row of the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in signoff/pending.

Two commands do all the set-up on a fresh machine:

```
make channel   # whole channel at typical, from power-down release to one encoder period, prints its figures
make test      # builds the logic and passes the tests
```

CI runs `.ci/run`, which installs what it uses, builds with `make`, runs `make test` and then `signoff run signoff/frontend.toml`, and prints signoff/pending.

Longer runs outside CI:

```
signoff sim signoff/frontend.toml wake --corner ss_cold --at istray=2e-7 --at tramp=4e-6 --at trel=1e-9
```

runs the whole channel from a 4 us supply ramp with pd low. Run once on the schematic at ss_cold (outside CI, one thread): no dead state, calibration converged with ready at 3.26 us, but it finished while vdd was still ramping, so the codes it kept (1 and 8, against 51 and 1 from the pd-high start) left 34 of 101 samples wrong, all where the signal was above about 80% of full scale. This is why pd must be held high until vdd is in range; a supply detector that would hold the internal reset is not built, and the case is listed in signoff/pending as supply_ramp_wake.

## Open items

signoff/pending lists every row not met and every part not built yet, each with its reason. The design failures met on the way are in doc/notes, and the findings of the design review with their tests are in doc/design_review.rst.
