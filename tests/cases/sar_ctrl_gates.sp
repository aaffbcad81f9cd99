sar_ctrl gate-level netlist as transistors, one conversion at 16 MHz
* ----------------------------------------------------------------------------
* sar_ctrl_gates.sp
* Transistor run of the synthesised control logic
* ----------------------------------------------------------------------------
* Run from this folder after the logic build: ngspice -b sar_ctrl_gates.sp
* The comparator answers with the decisions of code 700 (input 700.5).

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../build/logic/sar_ctrl.spice

.param vdd = 1.8
.temp 27

* ---------------------------------------------------------------- supply
vsupply vdd 0 {vdd}
vground vss 0 0

* ---------------------------------------------------------------- stimulus
* Clock rises at 62.5 ns and every 62.5 ns after. rst_n rises at 40 ns, so
* the first P0 rise is the third rising edge, at 187.5 ns.
vclk   clk_source 0 pulse(0 {vdd} 62.5n 0.5n 0.5n 30.75n 62.5n)
rclk   clk_source clk 100
vreset rst_source 0 pwl(0 0 40n 0 41n {vdd})
rreset rst_source rst_n 1k

* Decisions D1 to D11 = 1 0 1 1 0 0 1 1 1 0 0, each set 6 ns after the
* rise of P5 to P15 and held through the fall, as the comparator's latch does
vcompn compn_source 0 pwl(0 0
+ 506.0n 0     506.5n {vdd}
+ 568.5n {vdd} 569.0n 0
+ 631.0n 0     631.5n {vdd}
+ 756.0n {vdd} 756.5n 0
+ 881.0n 0     881.5n {vdd}
+ 1068.5n {vdd} 1069.0n 0)
vcompp compp_source 0 pwl(0 {vdd}
+ 506.0n {vdd} 506.5n 0
+ 568.5n 0     569.0n {vdd}
+ 631.0n {vdd} 631.5n 0
+ 756.0n 0     756.5n {vdd}
+ 881.0n {vdd} 881.5n 0
+ 1068.5n 0     1069.0n {vdd})
rcompn compn_source comp_n 1k
rcompp compp_source comp_p 1k

* ---------------------------------------------------------------- logic
xlogic clk rst_n comp_p comp_n phi_s phi_top drv_en comp_clk
+ dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dp9 dp10 dp11 dp12 dp13 dp14 dp15 dp16 dp17 dp18
+ dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12 dn13 dn14 dn15 dn16 dn17 dn18
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout_valid vdd vss sar_ctrl

* ---------------------------------------------------------------- loads
* Kit inverters stand in for the driver gates of the CDAC (about 4 um of
* gate a line), the bootstrap and comparator clock inputs and the outputs.
xlphs  phi_s    vss vss vdd vdd lphs  sky130_fd_sc_hd__inv_4
xlpht  phi_top  vss vss vdd vdd lpht  sky130_fd_sc_hd__inv_4
xlden  drv_en   vss vss vdd vdd lden  sky130_fd_sc_hd__inv_4
xlcclk comp_clk vss vss vdd vdd lcclk sky130_fd_sc_hd__inv_4
xlp0  dp0  vss vss vdd vdd lp0  sky130_fd_sc_hd__inv_2
xlp1  dp1  vss vss vdd vdd lp1  sky130_fd_sc_hd__inv_2
xlp2  dp2  vss vss vdd vdd lp2  sky130_fd_sc_hd__inv_2
xlp3  dp3  vss vss vdd vdd lp3  sky130_fd_sc_hd__inv_2
xlp4  dp4  vss vss vdd vdd lp4  sky130_fd_sc_hd__inv_2
xlp5  dp5  vss vss vdd vdd lp5  sky130_fd_sc_hd__inv_2
xlp6  dp6  vss vss vdd vdd lp6  sky130_fd_sc_hd__inv_2
xlp7  dp7  vss vss vdd vdd lp7  sky130_fd_sc_hd__inv_2
xlp8  dp8  vss vss vdd vdd lp8  sky130_fd_sc_hd__inv_2
xlp9  dp9  vss vss vdd vdd lp9  sky130_fd_sc_hd__inv_2
xlp10 dp10 vss vss vdd vdd lp10 sky130_fd_sc_hd__inv_2
xlp11 dp11 vss vss vdd vdd lp11 sky130_fd_sc_hd__inv_2
xlp12 dp12 vss vss vdd vdd lp12 sky130_fd_sc_hd__inv_2
xlp13 dp13 vss vss vdd vdd lp13 sky130_fd_sc_hd__inv_2
xlp14 dp14 vss vss vdd vdd lp14 sky130_fd_sc_hd__inv_2
xlp15 dp15 vss vss vdd vdd lp15 sky130_fd_sc_hd__inv_2
xlp16 dp16 vss vss vdd vdd lp16 sky130_fd_sc_hd__inv_2
xlp17 dp17 vss vss vdd vdd lp17 sky130_fd_sc_hd__inv_2
xlp18 dp18 vss vss vdd vdd lp18 sky130_fd_sc_hd__inv_2
xln0  dn0  vss vss vdd vdd ln0  sky130_fd_sc_hd__inv_2
xln1  dn1  vss vss vdd vdd ln1  sky130_fd_sc_hd__inv_2
xln2  dn2  vss vss vdd vdd ln2  sky130_fd_sc_hd__inv_2
xln3  dn3  vss vss vdd vdd ln3  sky130_fd_sc_hd__inv_2
xln4  dn4  vss vss vdd vdd ln4  sky130_fd_sc_hd__inv_2
xln5  dn5  vss vss vdd vdd ln5  sky130_fd_sc_hd__inv_2
xln6  dn6  vss vss vdd vdd ln6  sky130_fd_sc_hd__inv_2
xln7  dn7  vss vss vdd vdd ln7  sky130_fd_sc_hd__inv_2
xln8  dn8  vss vss vdd vdd ln8  sky130_fd_sc_hd__inv_2
xln9  dn9  vss vss vdd vdd ln9  sky130_fd_sc_hd__inv_2
xln10 dn10 vss vss vdd vdd ln10 sky130_fd_sc_hd__inv_2
xln11 dn11 vss vss vdd vdd ln11 sky130_fd_sc_hd__inv_2
xln12 dn12 vss vss vdd vdd ln12 sky130_fd_sc_hd__inv_2
xln13 dn13 vss vss vdd vdd ln13 sky130_fd_sc_hd__inv_2
xln14 dn14 vss vss vdd vdd ln14 sky130_fd_sc_hd__inv_2
xln15 dn15 vss vss vdd vdd ln15 sky130_fd_sc_hd__inv_2
xln16 dn16 vss vss vdd vdd ln16 sky130_fd_sc_hd__inv_2
xln17 dn17 vss vss vdd vdd ln17 sky130_fd_sc_hd__inv_2
xln18 dn18 vss vss vdd vdd ln18 sky130_fd_sc_hd__inv_2
xlo0  dout0 vss vss vdd vdd lo0 sky130_fd_sc_hd__inv_1
xlo1  dout1 vss vss vdd vdd lo1 sky130_fd_sc_hd__inv_1
xlo2  dout2 vss vss vdd vdd lo2 sky130_fd_sc_hd__inv_1
xlo3  dout3 vss vss vdd vdd lo3 sky130_fd_sc_hd__inv_1
xlo4  dout4 vss vss vdd vdd lo4 sky130_fd_sc_hd__inv_1
xlo5  dout5 vss vss vdd vdd lo5 sky130_fd_sc_hd__inv_1
xlo6  dout6 vss vss vdd vdd lo6 sky130_fd_sc_hd__inv_1
xlo7  dout7 vss vss vdd vdd lo7 sky130_fd_sc_hd__inv_1
xlo8  dout8 vss vss vdd vdd lo8 sky130_fd_sc_hd__inv_1
xlo9  dout9 vss vss vdd vdd lo9 sky130_fd_sc_hd__inv_1
xlov  dout_valid vss vss vdd vdd lov sky130_fd_sc_hd__inv_1

* ---------------------------------------------------------------- run
.control
set num_threads=1
save clk rst_n comp_n phi_s phi_top drv_en comp_clk dp0 dp1 dp2 dn0 dn3 dp18 dn18
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout_valid vsupply#branch
tran 20p 1.3u

* phase edges after the first P0 rise (clk rise 3)
meas tran phi_s_rise_delay_ns  trig v(clk) val=0.9 fall=3 targ v(phi_s)    val=0.9 rise=1
meas tran phi_top_fall_delay_ns trig v(clk) val=0.9 rise=6 targ v(phi_top) val=0.9 fall=1
meas tran phi_s_fall_delay_ns  trig v(clk) val=0.9 fall=6 targ v(phi_s)    val=0.9 fall=1
meas tran drv_en_rise_delay_ns trig v(clk) val=0.9 rise=7 targ v(drv_en)   val=0.9 rise=1
meas tran comp_clk_rise_delay_ns trig v(clk) val=0.9 rise=8 targ v(comp_clk) val=0.9 rise=1
meas tran comp_clk_fall_delay_ns trig v(clk) val=0.9 fall=8 targ v(comp_clk) val=0.9 fall=1
meas tran t_first_p0 when v(clk)=0.9 rise=3

* clk fall to bottom-plate control (D1 = 1 at P5 fall, D2 = 0 at P6 fall)
meas tran dp1_rise_delay_ns trig v(clk) val=0.9 fall=8 targ v(dp1) val=0.9 rise=1
meas tran dn0_fall_delay_ns trig v(clk) val=0.9 fall=8 targ v(dn0) val=0.9 fall=1
meas tran dp2_fall_delay_ns trig v(clk) val=0.9 fall=9 targ v(dp2) val=0.9 fall=1
meas tran dn3_rise_delay_ns trig v(clk) val=0.9 fall=9 targ v(dn3) val=0.9 rise=1

* code registered at the second P0 rise (1187.5 ns)
meas tran valid_first find v(dout_valid) at=1.1u
meas tran valid_after find v(dout_valid) at=1.25u
let code = 0
let bit = 0
foreach k 0 1 2 3 4 5 6 7 8 9
  meas tran level find v(dout$k) at=1.25u
  let bit = level gt 0.9
  let code = code + bit * 2^$k
end

* supply current over the conversion from P0 to P0
meas tran idd_avg avg vsupply#branch from=187.5n to=1187.5n

let phi_s_rise_delay_ns    = phi_s_rise_delay_ns * 1e9
let phi_top_fall_delay_ns  = phi_top_fall_delay_ns * 1e9
let phi_s_fall_delay_ns    = phi_s_fall_delay_ns * 1e9
let drv_en_rise_delay_ns   = drv_en_rise_delay_ns * 1e9
let comp_clk_rise_delay_ns = comp_clk_rise_delay_ns * 1e9
let comp_clk_fall_delay_ns = comp_clk_fall_delay_ns * 1e9
let dp1_rise_delay_ns      = dp1_rise_delay_ns * 1e9
let dn0_fall_delay_ns      = dn0_fall_delay_ns * 1e9
let dp2_fall_delay_ns      = dp2_fall_delay_ns * 1e9
let dn3_rise_delay_ns      = dn3_rise_delay_ns * 1e9
let first_p0_ns            = t_first_p0 * 1e9
let idd_ua                 = -idd_avg * 1e6
let dout_valid_before      = valid_first gt 0.9
let dout_valid_after       = valid_after gt 0.9
echo
print first_p0_ns phi_s_rise_delay_ns phi_top_fall_delay_ns phi_s_fall_delay_ns
print drv_en_rise_delay_ns comp_clk_rise_delay_ns comp_clk_fall_delay_ns
print dp1_rise_delay_ns dn0_fall_delay_ns dp2_fall_delay_ns dn3_rise_delay_ns
print code dout_valid_before dout_valid_after idd_ua
rusage totaltime traniter trantime
.endc

.end
