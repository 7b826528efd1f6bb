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

RESULTS_PLACEHOLDER

## CPU time

The whole-channel decks run with one ngspice thread each, at reltol 1e-3 and with trtol kept at 7 beside the XSPICE logic (doc/notes, XSPICE devices and the truncation-error tolerance). On a quiet machine the wake deck at tt took 7.5 minutes for about 3.0 simulated microseconds (`make channel`, 7 min 37 s including the build), about 2.5 CPU minutes per simulated microsecond. With eight runs side by side, as in CI, the same decks take about 3.2 CPU minutes per simulated microsecond. The offset bench tracks each trip point with halving steps instead of two slow ramps, which cut it from about 3.4 to 2.5 simulated microseconds at tt.

| Bench | Runs in CI | Simulated each | CPU minutes each, eight side by side |
|---|---|---|---|
| wake | 7 | 3.0 to 3.7 us | CPU_WAKE |
| offset | 22 | 2.4 to 2.9 us | CPU_OFFSET |
| powerdown | 1 | 3.3 us | CPU_POWERDOWN |

CI_TIME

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
| wef_tia | spice/wef_tia.spice | two-stage Miller OTA with a self-cascoded tail, degenerated resistive CMFB, 100 kOhm rhigh feedback, reset clamps, Rf bypass and a start-up branch |
| wef_trackhold | spice/wef_trackhold.spice | four transmission gates of 6 um by 0.5 um with 300 fF cap_cmim hold capacitors; during calibration the threshold gates sample while byp is high and then stay open while the cal gate holds REF+ and REF- shorted |
| wef_comparator | spice/wef_comparator.spice | NMOS input quad of 20 um by 1 um on fixed-current tails under the clk1 switches, cross-coupled latch at 0.3 um, second stage on clks, NOR SR latch and output buffers |
| wef_bank | spice/wef_bank.spice | 63 repeated NMOS gate-capacitor units of 0.15 um by 0.28 um, bit k of 2^k units, source and drain on the true bit |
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
