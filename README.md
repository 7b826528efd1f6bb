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

Every figure below was made by one `.ci/run` of commit 34b4970 on a clean clone, which ran `signoff run` on signoff/frontend.toml (every block as its schematic with estimated wire loads, logic co-simulated) and on signoff/core.toml (the drawn core, extracted) at tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C) and ff_hot (1.32 V, 125 C). The commits after it change only signoff/pending and the documents. The worst figure over the corners, stray-light signs and mismatch samples of each row is given. Rows marked open are in signoff/pending with their reasons.

| Row | Worst figure | Limit | Worst at | Source | Status |
|---|---|---|---|---|---|
| cal_converges | 1 | 1 | every corner and stray sign | schematic | met |
| function_typical (wrong Q samples over one encoder period) | 1 | 0 | tt | schematic | open |
| function | 7 | 0 | ff_hot, both stray signs (1 at tt, 0 at ss_cold) | schematic | open |
| wake_time (pd release to ready) | 1.43 us | ≤ 2 us | ss_cold | schematic | met |
| residual_offset | 1.34 mV | ≤ 1.5 mV | ss_cold, +200 nA | schematic | met |
| residual_offset_mismatch (8 samples, both stray signs) | 1.29 mV | ≤ 1.5 mV | tt, +200 nA, sample 3 | schematic | met |
| trim_range_pos, trim_range_neg | 40.9 mV, 40.8 mV | ≥ 40 mV | ss_cold | schematic | met |
| trim_step (project row) | 1.45 mV | ≤ 1.35 mV | ff_hot (1.19 at tt, 1.05 at ss_cold) | schematic | open |
| decision_time (clk1 to Q) | no value | ≤ 1.5 ns | ff_hot, no rise within the window (1.36 ns at tt, 1.44 ns at ss_cold) | schematic | open |
| decision_time on the drawn core | 1.76 ns | ≤ 1.5 ns | ss_cold (1.63 at tt, 1.53 at ff_hot) | extracted core | open |
| kickback | 1.29 mV | ≤ 0.5 mV | ss_cold (0.38 at tt, 0.12 at ff_hot) | schematic | open |
| powerdown_current | 3.09 uA | ≤ 5 uA | ff_hot | schematic | met |
| active_power | 0.63 mW | ≤ 1.2 mW | tt | schematic | met |
| tia_dm_phase_margin | 64.8 deg | ≥ 60 deg | ff_hot | schematic | met |
| tia_cm_phase_margin | 56.5 deg | ≥ 50 deg | ff_hot | schematic | met |
| bias_startup | 73.2 ns | ≤ 300 ns | ss_cold | schematic | met |
| tia_startup | 331 ns | ≤ 500 ns | ss_cold, +200 nA | schematic | met |
| threshold_cm_error (project row) | 12.0 mV | ≤ 1.5 mV | ss_cold (6.6 at tt, 11.7 at ff_hot) | schematic | open |
| threshold_at_ready (project row) | 2.12 mV | ≤ 1.5 mV | ss_cold (0.32 at tt, 0.76 at ff_hot) | schematic | open |
| noise_to_step (project row, an estimate from .noise) | 0.91 | ≤ 0.5 | tt (0.90 at ss_cold, no value at ff_hot) | schematic | open |
| residual_offset_stretch, residual_offset_mismatch_stretch | 1.34 mV, 1.29 mV | ≤ 0.75 mV | ss_cold, tt | schematic | missed (stretch, gates nothing) |
| decision_time_stretch | 1.44 ns | ≤ 1 ns | ss_cold (no value at ff_hot) | schematic | missed (stretch, gates nothing) |
| model_agreement, logic_bench, logic_reset, logic_route, logic_setup_slack, logic_hold_slack | no figure | | | | open: model, logic bench and logic flow not built |

The drawn core is DRC clean and matches its schematic in LVS (190 devices), with 495 fF of extracted wiring (signoff/core.toml in the same run). Since that run, signoff/frontend.toml takes the extracted core into every bench that holds it, so the next CI run judges the whole-channel rows on it; single runs at tt on it are given in signoff/pending and under CPU time.

The wrong samples of the function rows lie within 18 mV past the ±100 mV threshold. The figure now judges every decision against the TIA difference sampled for it, to 3 mV, where the first cut's figure skipped every sample within 100 ns of a threshold crossing. The comparator keeps a memory of its last decision at ff_hot and scales the threshold with its common mode at ss_cold, which these rows and decision_time, kickback and threshold_cm_error show from different sides.

## CPU time

The whole-channel decks run with one ngspice thread each, at reltol 1e-3 and with trtol kept at 7 beside the XSPICE logic (doc/notes, XSPICE devices and the truncation-error tolerance). Every bench that holds the core simulates its extraction, taken from Magic's netlist without the 62 dummies whose terminals all lie on vss (`make extracted`), which leaves 233 transistors against 175 in the schematic. The offset bench tracks each trip point with halving steps instead of two slow ramps.

Each figure below is one `signoff sim` run at tt on the extracted core, made while other ngspice runs shared the 8 cores; with eight runs side by side, as in CI, rates are about 1.3 times higher.

| Bench | Run | Simulated | CPU | CPU per simulated us |
|---|---|---|---|---|
| wake | `make channel` (istray 0) | 3.00 us | 9.2 min | 3.1 min |
| offset | `signoff sim signoff/frontend.toml offset --corner tt --samples 0 --at istray=2e-7` | 2.57 us | 6.9 min | 2.7 min |
| powerdown | `signoff sim signoff/frontend.toml powerdown --corner tt`, with the dummies still in | 3.30 us | 10.9 min | 3.3 min |

`make channel` took 9 min 9 s of wall time. In CI the wake bench makes 7 runs, the offset bench 22 and the powerdown bench 1. The shorted dummies cost 15% of the CPU of an offset run and move no figure (the same run with Magic's whole netlist beside it took 8.1 minutes and printed the same figures). A CI run on the extracted core is estimated at about 405 CPU minutes and 55 minutes of wall time, against 344 and 46 min 48 s with the schematic core, so the 45 minutes aimed at are not met yet.

The CI run of commit 34b4970 took 55 min 16 s of wall time on 8 cores, against the 45 minutes aimed at: `signoff run` of the whole channel took 3019 s in its rows and 277 s in its planted fault, beside 743 s for the drawn core, and the whole run used 405 CPU minutes. A second `.ci/run`, of commit 3ad22cc on a clean clone with the schematic core, ended SIGNOFF OPEN for both configurations in 46 min 48 s and 344 CPU minutes with the same rows open. The first cut's CI took 118 minutes. doc/notes (whole-channel CPU time) gives the runs behind these figures and the changes that were tried and not kept.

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
| wef_bias | spice/wef_bias.spice | beta-multiplier reference on rhigh with start-up, bias_ok current comparator, vocm divider at 0.58 vdd, and icmp, the comparator's tail reference from a replica of its input device held at a fixed overdrive |
| wef_tia | spice/wef_tia.spice | two-stage Miller OTA with a self-cascoded tail, degenerated resistive CMFB, 100 kOhm rhigh feedback, reset clamps, an Rf bypass wide enough that the inputs follow the outputs before it opens, and a start-up branch |
| wef_trackhold | spice/wef_trackhold.spice | four transmission gates of 6 um by 0.5 um with 300 fF cap_cmim hold capacitors; during calibration the threshold gates sample while byp is high and then stay open while the cal gate holds REF+ and REF- shorted |
| wef_comparator | spice/wef_comparator.spice | NMOS input quad of 20 um by 1 um on fixed-current tails under the clk1 switches, cross-coupled latch of 12 um (nmos at 0.25 um, pmos at 0.15 um), x nodes restored in track, second stage that conducts only once the latch nodes part, NAND SR latch and output buffers |
| wef_bank | spice/wef_bank.spice | 63 repeated NMOS gate-capacitor units of 0.15 um by 0.39 um, bit k of 2^k units, source and drain on the true bit |
| wef_core | spice/wef_core.spice | track-and-hold, comparator and both banks, the drawn cell (layout/wef_core.py, doc/layout.rst) |
| wef_clockgen | spice/wef_clockgen.spice | four-phase TSPC clock generator with reset |
| wef_logic | spice/wef_logic.spice | d_cosim instance of the calibration logic with kit standard cells at its inputs and outputs |
| wef_top | spice/wef_top.spice | the macro, with the internal reset pd or, until ready, a low bias_ok |
| wef_calctrl | rtl/wef_calctrl.sv | reset synchronizer, settle counter, search state machine, two counters 1 to 62, kit clock gate, latched loss of bias after ready |

The calibration takes the first decision as a majority of three and a candidate flip as a majority of three out of five at the same code, so that a noisy decision neither ends the search nor sets its direction. ready rises eight comparator cycles (128 ns) after cal falls, so that a threshold filtered by 10 kOhm and 10 pF on each pin has recovered from the one charge share at the end of calibration. After ready a lost bias_ok clears ready and holds it low until the next pd release, and starts no second search, since the LED is on by then.

## Getting started

The project needs the sign-off command `signoff`, ngspice 45 with d_cosim and vlnggen, Verilator, Icarus Verilog, KLayout with its Python module, and the IHP SG13G2 kit under $PDK_ROOT. `signoff` judges every row of the specification, and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in signoff/pending.

Two commands do all the set-up on a fresh machine. Both first run `make deps`, which installs the Debian and Python packages that the project uses:

```
make channel   # whole channel at typical, from power-down release to one encoder period, prints its figures
make test      # builds the logic and the layout and passes the tests
```

CI runs `.ci/run`, which installs what it uses, builds with `make`, runs `make test`, then `signoff run` on each configuration in signoff/ (frontend.toml for the whole channel, core.toml for the drawn core), and prints signoff/pending.

## Longer runs

`make crossings` runs each block's shortest bench at the corners between the sign-off ones (ss at 125 C, ff at -40 C, ff at 1.08 V and 125 C, and the passives at the opposite corner from the transistors) and writes doc/crossings.md.

```
signoff sim signoff/frontend.toml wake --corner ss_cold --at istray=2e-7 --at tramp=4e-6 --at trel=1e-9
```

runs the whole channel from a 4 us supply ramp with pd low. It was run once on the first cut's schematic at ss_cold: no dead state, and calibration converged with ready at 3.26 us, but it finished while vdd was still ramping, so the codes it kept (1 and 8, against 51 and 1 from the pd-high start) left 34 of 101 samples wrong, all where the signal was above about 80% of full scale. A supply detector that would hold the internal reset is not built, and the case is listed in signoff/pending as supply_ramp_wake.

## Open items

signoff/pending lists every row not met and every part not built yet, each with its reason. The design failures met on the way are in doc/notes, and the findings of the design reviews with their tests are in doc/design_review.rst.
