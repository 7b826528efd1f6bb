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

The figures of the latest CI run are in build/signoff/frontend/report.json after `.ci/run`; rows not met are listed in signoff/pending.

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
