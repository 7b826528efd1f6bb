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
     - At the rise of clk1, q = 1 when held - held_ref - trip(dp, dn) + n > 0. trip(dp, dn) = trip_p(dp) + trip_n(dn) - trip(1, 1) + offset, where trip_p and trip_n are each bank's table with the other bank at code 1. n is Gaussian with the decision's rms noise, from $dist_normal on an integer seed. q settles decision_ns later and the SR latch holds it until the next decision. A code that is unknown or outside 1 to 62 gives an unknown q.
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

The parameter file holds one ``name value`` line for each of tia_gain_ohm, tia_bandwidth_hz, tia_offset_v, noise_rms_v and decision_ns, and one ``trip_p code value`` and one ``trip_n code value`` line for every code 1 to 62, in V. Both tables hold the same value at code 1.

Model bench
-----------

The command bench ``model`` (measure/model.py) runs at each corner with at most two ngspice processes.

#. The TIA deck loads wef_tia with 2 pF photodiodes, 0.1 uA of dark current in each and the track-and-hold in track. Operating points at +200 nA and -200 nA of stray light on iinp give the transimpedance and the output offset at the hold capacitors, and an AC sweep the closed-loop bandwidth there.
#. The trip decks of measure/trim.py give the trip at codes 1 and 1. For each sign of stray light, the bank that the calibration moves is searched from the TIA's output: each next code is estimated from the trips already measured, until the flip code and the code before it are both measured. Codes between measured ones are interpolated in the table, and codes beyond them extrapolated.
#. The decks of measure/noise.py give the rms noise of one decision, kT/C of the hold nodes, the comparator and the TIA together, an estimate from .noise.
#. The model calibrates without noise at both signs.
#. The whole channel (wef_top with the co-simulated logic, as in the wake bench) runs from the pd-high operating point, through pd release, to the rise of ready at both signs, and its codes are read where ready rises.

code_error is the largest difference of any code over both signs. The bench also prints each code, the model's residual and wake-up time, the transistors' wake-up time, the TIA's parameters, the noise and every trip measured. decision_ns is 1.1 ns, close to the decision bench's clk1 to Q. It shifts the model's edges and not its codes, and the model bench does not rerun it.

The command bench ``model_tia`` runs the TIA deck alone and prints gain_kohm, offset_mv and bw_mhz for the project row tia_bandwidth, which the planted fault tia_feedback_cap_large breaks.

What the model leaves out
-------------------------

The comparator has no memory of its last decision and no kick, its trip does not move with the threshold's common mode or with a ±100 mV threshold, and its decision time does not grow near the trip. The TIA is linear and has no lit-to-dark shift of its offset, and the bias start-up is a fixed 70 ns in the testbenches. A record of edge error therefore holds the sampling, the TIA's lag, the residual offset and the noise, and not the trip errors at ±100 mV that the function row judges on transistors.
