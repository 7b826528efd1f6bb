Real-number model
=================

The channel has a real-number model in SystemVerilog under model/, which runs in Icarus Verilog (``iverilog -g2012``). Each analog block is replaced by the equation that the calibration relies on, and the calibration logic is the RTL itself, rtl/wef_calctrl.sv with the clock-gate stand-in rtl/sim/sg13g2_lgcp_1.sv, unchanged. The model takes its parameters from block simulations at one corner and is compared with the whole channel on transistors on the final trim codes of a dark calibration. It runs the records that are too long for ngspice: edge-position error over thousands of encoder periods and calibrations under noise.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Module
     - Behaviour
   * - TIA
     - wef_tia_model
     - The output difference follows G (iinp + istray - iinn) + Voff through one pole at the closed-loop bandwidth, updated every nanosecond, half a step away from the clock edges. It is 0 while the internal reset clamps both outputs, and Voff alone while byp shorts the feedback resistors.
   * - track-and-hold
     - wef_sampler_model
     - Takes the TIA difference at the fall of trk. The threshold side takes vth at the same edge, or 0 while cal is high and byp low, when the cal gate shorts REF+ and REF-.
   * - comparator
     - wef_comparator_model
     - At the rise of clk1, q = 1 when held - held_ref - trip(dp, dn) - k + n > 0. trip(dp, dn) = trip_p(dp) + trip_n(dn) - trip(1, 1) + offset, where trip_p and trip_n are each bank's table with the other bank at code 1. k is kick_v / 2 after a decision of 1 and -kick_v / 2 after a decision of 0, the step that the last decision leaves on the held threshold difference while the cal gate holds REF+ and REF- together. n is Gaussian with the decision's rms noise, from $dist_normal on an integer seed. q settles decision_ns later and the SR latch holds it until the next decision. A code that is unknown or outside 1 to 62 gives an unknown q.
   * - clock generator
     - wef_clockgen_model
     - Walks S0 (trk), S1 (clks), S2 (clk1) and S3 on the rising edges of clk, one state each, and is held in S0 by the internal reset.
   * - calibration logic
     - wef_calctrl
     - The RTL, clocked by trk through the kit clock gate.

The internal reset is pd or, until ready, a low bias_ok, as in wef_top. The trip follows the sign convention of the trim bench: it is the difference tiap - tian at which q flips, q = 1 above it, and a count of dp moves it up while a count of dn moves it down.

Ports of wef_channel_model
--------------------------

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Description
   * - clk
     - logic in
     - 250 MHz clock
   * - pd
     - logic in
     - power-down, active high
   * - bias_ok
     - logic in
     - the bias block's flag, driven by the testbench
   * - iinp, iinn
     - real in
     - photocurrents in A; the stray light is added to iinp inside the model
   * - vth
     - real in
     - threshold difference vthp - vthn in V
   * - q, qb
     - logic out
     - count bit and its complement
   * - ready, cal, byp
     - logic out
     - the logic's flags
   * - dp, dn
     - logic [5:0] out
     - trim codes

Settings
--------

.. list-table::
   :header-rows: 1

   * - Plusarg
     - Task or variable
     - Effect
   * - +model_params=FILE
     - load(FILE)
     - reads the parameter file; a missing, unknown or garbled entry, or a trip table short of any code 1 to 62, stops the run with $fatal
   * - +istray=A
     - set_stray(A)
     - stray light on iinp, 0 by default
   * - +offset=V
     - set_offset(V)
     - comparator offset added to every trip, 0 by default
   * - +noise, +seed=N
     - set_noise(on, N)
     - decision noise on, with its seed; off by default
   * - (none)
     - residual()
     - the trip at the present codes less the TIA's dark output, in V

The parameter file holds one ``name value`` line for each of tia_gain_ohm, tia_bandwidth_hz, tia_offset_v, noise_rms_v and decision_ns, and one ``trip_p code value`` and one ``trip_n code value`` line for every code 1 to 62, in V. Both tables hold the same value at code 1. A kick_v line is optional, and without it kick_v is 0.

Model bench
-----------

The command bench ``model`` (measure/model.py) runs at each corner with at most two ngspice processes.

#. The TIA deck loads wef_tia with 2 pF photodiodes, 0.1 uA of dark current in each and the track-and-hold in track. Operating points at +200 nA and -200 nA of stray light on iinp give the transimpedance, the output offset at the hold capacitors and the output common mode at each sign, and an AC sweep the closed-loop bandwidth there.
#. The trip decks of measure/trim.py run at the search's operating point. The input pair sits at the TIA's output common mode of that sign, through 1 kOhm. cal is high throughout, and byp is high for two cycles, so that the threshold gates sample the 10 kOhm threshold source at 0.58 vdd, and falls after the next rise of trk. Both flags and the codes come through the logic's own output buffers and bit drivers. One decision follows with the cal gate closed, and the decision that is bisected comes next. The codes of that earlier decision are chosen so that it has the sign that the search repeats for any input near the trip, and they switch to the probed codes just after the last rise of trk, as the logic switches them.
#. The trip at codes 1 and 1 is bisected after a decision of 1 (codes 1 and 62 before it). The kick deck then takes a decision of 1 at codes 1 and 62 and one of 0 at codes 62 and 1 at that input, and kick_v is the held threshold difference refp - refn just before the next decision after the 1, less that after the 0. The trip at codes 1 and 1 after a decision of 0 is the first less kick_v.
#. For each sign of stray light, the bank that the calibration moves is searched from the TIA's output, every trip after a decision at codes 1 and 1, which is 1 for bank p and 0 for bank n at these inputs. Each next code is estimated from the trips already measured, until the flip code and the code before it are both measured, and each trip is bisected to about 0.1 mV within 3 mV of its estimate, 1.5 mV once the other bank's mean step is known and 0.5 mV once two trips of the bank are, or over the trim bench's whole window if it lies outside. The tables take half of kick_v off bank p's trips and add it to bank n's, and codes between measured ones are interpolated, codes beyond them extrapolated.
#. The decks of measure/noise.py give the rms noise of one decision, kT/C of the hold nodes, the comparator and the TIA together, an estimate from .noise.
#. The model calibrates without noise at both signs.
#. The whole channel (wef_top with the co-simulated logic, as in the wake bench) runs from the pd-high operating point, through pd release, to the rise of ready at both signs, and its codes are read where ready rises.

code_error is the largest difference of any code over both signs. The bench also prints each code, the model's residual and wake-up time, the transistors' wake-up time, the TIA's parameters and output common modes, the noise, kick_v and every trip measured, each with the bank whose table it went into. decision_ns is 1.1 ns, close to the decision bench's clk1 to Q. It shifts the model's edges and not its codes, and the model bench does not rerun it.

The command bench ``model_tia`` runs the TIA deck alone and prints gain_kohm, offset_mv and bw_mhz for the project row tia_bandwidth, which the planted fault tia_feedback_cap_large breaks.

Agreement with the transistors
------------------------------

The figures below come from ``signoff sim signoff/frontend.toml model --corner CORNER`` at the commit given, with the core extracted and the other blocks as schematics. The model's codes are the model's, and the transistors' codes come from the whole channel on transistors.

.. list-table::
   :header-rows: 1

   * - Corner
     - Stray light
     - Model dp, dn
     - Transistors dp, dn
     - code_error
     - Run
   * - tt
     - +200 nA
     - 22, 1
     - 22, 1
     - 0
     - dbe8ec2
   * - tt
     - -200 nA
     - 1, 20
     - 1, 20
     - 0
     - dbe8ec2
   * - ss_cold
     - +200 nA
     - 35, 1
     - 35, 1
     - 0
     - dbe8ec2
   * - ss_cold
     - -200 nA
     - 1, 33
     - 1, 33
     - 0
     - dbe8ec2
   * - ff_hot
     - +200 nA
     - 13, 1
     - 13, 1
     - 0
     - dbe8ec2
   * - ff_hot
     - -200 nA
     - 1, 11
     - 1, 11
     - 0
     - dbe8ec2

model_agreement is met at every corner, with 0 codes. The trips are bisected on a grid of about 0.1 mV, so the trip at codes 1 and 1 reads the same at tt and ff_hot. kick_v is 0.61 mV at ss_cold and next to nothing at tt and ff_hot.

Before the trip decks ran at the search's operating point, a scratch merge of cacf2f7 with e4401c6 read 0 codes at tt and ff_hot and 2 at ss_cold (model dp 37 against 35), because the comparator's trip during the search lay 1 to 2 mV from the trip decks' (doc/notes, model codes two off at ss_cold). Trip decks that force the codes with tie cells read 7 codes at tt (doc/notes, model codes seven off).

.. list-table::
   :header-rows: 1

   * - Corner
     - Transimpedance
     - Bandwidth
     - Output offset
     - Decision noise, rms
     - Trip at codes 1 and 1, after a 1 and after a 0
     - kick_v
   * - tt
     - 99.6 kOhm
     - 11.3 MHz
     - 0.7 uV
     - 0.74 mV
     - -0.80 mV, -0.80 mV
     - 0.002 mV
   * - ss_cold
     - 145.0 kOhm
     - 7.04 MHz
     - 1.4 uV
     - 0.57 mV
     - -0.52 mV, -1.12 mV
     - 0.61 mV
   * - ff_hot
     - 59.2 kOhm
     - 20.6 MHz
     - 3.8 uV
     - 0.93 mV
     - -0.80 mV, -0.80 mV
     - 0.0002 mV

The output offset is systematic alone, since the model bench draws no mismatch. The bandwidths are also the project row tia_bandwidth, from ``signoff sim signoff/frontend.toml model_tia`` at 73d8570 at each corner, schematic TIA with the extracted core as load. The noise is the noise bench's estimate, and it is 0.46, 0.35 and 0.63 mV with the TIA's noise integrated up to its closed-loop bandwidth alone.

Each run of the model bench took two ngspice processes, one for the two whole-channel calibrations and one for the block runs in turn. The times were taken while other simulations shared the 8 cores.

.. list-table::
   :header-rows: 1

   * - Corner
     - Wall time
     - CPU time
     - Trip decks
   * - tt
     - 12.7 min
     - 24.7 min
     - 4 and the kick deck
   * - ss_cold
     - 17.3 min
     - 32.4 min
     - 6 and the kick deck
   * - ff_hot
     - 9.9 min
     - 18.8 min
     - 5 and the kick deck

A bisection step of the trip decks at the search's operating point simulates 60 ns, against 12 ns in the trim bench's decks, so the block runs now take as long as the two whole-channel calibrations beside them or longer. The bench took 24.7 CPU minutes at tt and 32.4 at ss_cold, more than the 20 a corner that it took with the former trip decks. At ss_cold the first probe's window, estimated from a step of 1 mV a count, missed the flip by about 1 mV, and that trip was bisected again over the whole window, which took about 4 of the 17 minutes of block runs. At tt about 12 of the 25 CPU minutes are in the two whole-channel calibrations and about 11 in the trip and kick decks. model_tia takes about 30 s.

Records
-------

``make model-records`` runs the model bench at each corner where its parameter file is missing, then two records at each corner and stray sign, with the decision noise on. The results are in doc/model_records.csv, whose first line names the command, the commit and where the parameters came from. The run at 4bec086 took its parameters from the model bench in a scratch merge of cacf2f7 with e4401c6, before the trip decks ran at the search's operating point, and the records have not been rerun with the present parameters.

The encoder record calibrates once and then runs 2,000 periods of a full-scale sine with the threshold at +100 mV on the rising half and -100 mV on the falling half, as the wake bench does. The period is 2009.9 ns (497.5 kHz), detuned from 500 kHz so that the threshold crossings walk through every phase of the 16 ns comparator cycle. Each edge of Q is timed against the moment at which the transimpedance times the input difference crosses the threshold. The first period, in which the TIA still settles from the dark, is left out, and where noise makes Q chatter the edge nearest the ideal crossing stands for its period and the others count as extra.

.. image:: model_edges.png
   :width: 100%

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean delay, rise and fall over both signs
     - Spread, rms
     - Range
     - Extra edges in 2 x 1,999 periods
   * - tt
     - 26.7 to 29.0 ns
     - 4.8 ns
     - 15.4 to 40.1 ns
     - none
   * - ss_cold
     - 35.8 to 37.1 ns
     - 4.7 ns
     - 26.6 to 46.5 ns
     - none
   * - ff_hot
     - 18.6 to 24.3 ns
     - 6.5 to 6.7 ns
     - -0.3 to 45.5 ns
     - 4 rising and 4 falling at +200 nA, 7 and 7 at -200 nA

No period missed an edge. The delay is the TIA's lag, the wait for the next sample (0 to 16 ns), the 4 ns from the sample to clk1 and the decision time. At ff_hot the transimpedance of 59 kOhm takes the full-scale swing only to ±118 mV, so the sine crosses ±100 mV near its peak at 0.20 mV/ns, and the residual offset and the noise move the edges further there and make Q chatter. The residual of the calibration that starts each record differs between the stray signs, which splits the mean of rising and falling edges.

The calibration record runs 1,000 calibrations with noise at each corner and stray sign, each with a comparator offset drawn uniformly within ±1 mV so that the input falls anywhere within a step, and the same 1,000 without noise.

.. list-table::
   :header-rows: 1

   * - Corner
     - Stray light
     - Residual past 1.5 mV, with noise
     - Without noise
     - Early stops
     - Late stops
     - Largest residual
     - Step at the flip, noise
   * - tt
     - +200 nA
     - 106
     - 0
     - 88
     - 262
     - 2.56 mV
     - 1.06 mV, 0.74 mV
   * - tt
     - -200 nA
     - 86
     - 0
     - 120
     - 291
     - 3.16 mV
     - 1.06 mV, 0.74 mV
   * - ss_cold
     - +200 nA
     - 33
     - 0
     - 107
     - 264
     - 2.49 mV
     - 0.92 mV, 0.57 mV
   * - ss_cold
     - -200 nA
     - 45
     - 0
     - 81
     - 263
     - 2.16 mV
     - 0.92 mV, 0.57 mV
   * - ff_hot
     - +200 nA
     - 162
     - 0
     - 109
     - 302
     - 3.13 mV
     - 1.14 mV, 0.93 mV
   * - ff_hot
     - -200 nA
     - 141
     - 0
     - 121
     - 331
     - 2.86 mV
     - 1.14 mV, 0.93 mV

The noise budget counts an early stop from a decision one whole step short of the flip, wrong with Q(step/noise), confirmed by three of five. At these steps and noises that gives 1 in 260 calibrations at tt, 1 in 790 at ss_cold and 1 in 91 at ff_hot (the estimate_early column), against 1 in 8,000 with the noise at half a step. The model stops early far more often, because the code before the flip usually lies less than a step short of the input. Most residuals past 1.5 mV come from late stops, which the estimate leaves out: at the flip code a single decision that noise turns moves the search on to the next code, since only decisions against the search's direction are voted, and the residual then grows by one step.

What the model leaves out
-------------------------

The comparator remembers its last decision only through kick_v, which is measured with the cal gate closed and also acts after ready, when the threshold gates track again. Its trip does not move with the threshold's common mode or with a ±100 mV threshold, and its decision time does not grow near the trip. The TIA is linear and has no lit-to-dark shift of its offset, and the bias start-up is a fixed 70 ns in the testbenches. A record of edge error therefore holds the sampling, the TIA's lag, the residual offset and the noise, and not the trip errors at ±100 mV that the function row judges on transistors.
