Calibration logic through the stock OpenROAD flow
=================================================

rtl/wef_calctrl.sv goes through the kit's stock OpenROAD flow (ORFS and OpenROAD 26Q2, Yosys 0.69 with read_slang) on ihp-sg13g2 with sg13g2_stdcell. The design configuration is flow/config.mk and the constraints are flow/wef_calctrl.sdc. The bench logic_flow (measure/logic_flow.py) runs the flow to a routed block in its own folder under $SIGNOFF_DIR and then reads the routed database again in flow/report.tcl, with the project SDC, the extracted SPEF and one Liberty corner in each session. Synthesis keeps the kit clock gate sg13g2_lgcp_1 that the RTL instantiates. rtl/sim/sg13g2_lgcp_1.sv is only the simulation stand-in and is not read by the flow.

Constraints
-----------

trk is the clock, 16 ns with 4 ns high, with 0.1 ns of uncertainty and a derate of 0.95 early and 1.05 late. The flow repairs and reports both the slow (1.08 V, 125 C) and the fast (1.32 V, -40 C) Liberty corners.

.. list-table::
   :header-rows: 1

   * - Port
     - Constraint
     - Reason
   * - q
     - input delay 9.5 ns max, 8.0 ns min
     - decided within 1.5 ns of clk1, which rises 8 ns after trk, and held by the SR latch through the next rise of trk
   * - dp, dn, cal, byp, ready
     - output delay 8.0 ns max, 0 ns min, 10 fF load
     - settled before clk1 rises, and never ahead of trk
   * - pd, bias_ok
     - false path
     - asynchronous, with the release of the reset retimed by the two-stage synchronizer
   * - all inputs
     - driven by sg13g2_buf_1
     - the input buffers of wef_logic

The flop that records a lost bias_ok is clocked by the fall of bias_ok and cleared by pd. It has no clock in the SDC, and its data and output paths are cut with a written reason. Its data, ready_q, is cleared only by pd and has settled long before bias_ok can fall after ready. check_setup may list only this flop's clock and data pins and the two asynchronous inputs, and the bench stops if it lists anything else.

Results
-------

From `signoff sim signoff/frontend.toml logic_flow --corner tt` at 4bcd798, routed layout with the flow's extracted parasitics. Each corner is timed in its own OpenROAD session.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow corner
     - Fast corner
   * - worst setup slack, trk
     - 4.704 ns
     - 5.695 ns
   * - worst recovery slack
     - 14.471 ns
     - 15.309 ns
   * - worst hold slack, trk
     - 0.371 ns
     - 0.097 ns
   * - worst removal slack
     - 0.450 ns
     - 0.119 ns

The detailed router left no violation, and check_antennas found none. The block holds 259 cells (39 flops, 50 repair buffers, 9 clock buffers) in 4180 um² of cells, in a core of 9907 um² and a die of 18526 um², of which the margin is for the stock power rings.

Power comes from Liberty at the typical corner (1.20 V, 25 C) with the routed parasitics. During calibration every flop is clocked at 62.5 MHz, q toggles on half of the cycles, and pd and bias_ok are held, which gives 177 uW. After ready the clock gate holds the gated clock low, and the same activity on q gives 6.7 uW. Leakage is 54 nW at the typical corner and 241 nW at the slow corner (1.08 V, 125 C), the same as the sum of each cell's cell_leakage_power in the two libraries. These figures are the logic's own and are quoted apart from the analog power-down current, which the powerdown bench measures without the logic's cells. The kit has no Liberty corner at 1.32 V and 125 C, so leakage at ff_hot is not known.

The fill holds no decap cells. The platform's default fill places decap_4 and decap_8, whose gate leakage (327 nW at the typical corner in the first run) was six times that of the logic. Power is read with one Liberty corner loaded, since with the slow, fast and typical corners in one session OpenROAD reported 175 nW of typical leakage for a block whose cells sum to 381 nW.

The flow took 107 s of wall time and 131 s of CPU time (user and system of every child process) with NUM_CORES of 2, while other benches ran on the same 8 cores (load average about 6), and the whole bench took 110 s of wall time.

Waveform lost after global routing
----------------------------------

The global route step of the stock flow writes a reference SDC with a shorter clock period and then recreates the clock with its old period but without its waveform. In the first run the routed design therefore had trk high for 8 ns instead of 4 ns, seen in 5_1_grt.sdc and 6_final.sdc. flow/restore_clock.tcl, run as POST_GLOBAL_ROUTE_TCL, reads the project SDC again, so the later steps keep the 4 ns high phase. flow/report.tcl never reads the flow's SDC and loads the project SDC itself.

LVS and DRC
-----------

The logic's LVS is not checked. As installed, `make lvs` on ihp-sg13g2 writes "LVS not supported on this platform" into 6_lvs.lvsdb and exits without comparing anything, because the platform configuration leaves KLAYOUT_LVS_FILE commented out. The deck named in that line (lvs/ihp-sg13g2.lylvs) does not exist, so setting it stops make with no rule for the file. The deck that the platform does hold (lvs/sg13g2.lvs) stops at once when it is run through the flow's klayout.sh, since it expects its own driver (run_lvs.py) to name the layout.

`make drc` with the platform's minimal KLayout deck was run once on the same routed block, outside the bench. It lists 15 errors, one for each density rule of Metal1 to Metal5, TopMetal1 and TopMetal2 and one for each fill rule of active, gate poly and Metal1 to Metal5. The block is 135 um square and placed inside the analog macro, so these rules are left to the macro's fill.
