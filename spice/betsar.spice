* ----------------------------------------------------------------------------
* betsar.spice
* Top level of the betsar converter
* ----------------------------------------------------------------------------
* Includes nothing: the leaf cells come from cells/, the control logic from
* build/logic/sar_ctrl.spice and the kit's cells from sky130_fd_sc_hd.spice.

.subckt betsar vinp vinn vref_in clk rst_n
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout_valid vdd vss

* ---------------------------------------------------------------- bias and reference
xbias   ibias vdd vss bias
xrefbuf vref_in vref vref ibias vdd vss refbuf

* ---------------------------------------------------------------- sampling gates
xbootp  vinp vgp phi_s vdd vss bootstrap
xbootn  vinn vgn phi_s vdd vss bootstrap
* The reset switches of the top plates sit at vref, so their gate is boosted
* the same way, to vref + VDD.
xboott  vref vgt phi_top vdd vss bootstrap

* ---------------------------------------------------------------- array and comparator
xcdac   topp topn vinp vinn vgp vgn vgt vref drv_en rst_n
+ dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dp9 dp10 dp11 dp12 dp13 dp14 dp15 dp16 dp17 dp18
+ dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12 dn13 dn14 dn15 dn16 dn17 dn18
+ vdd vss cdac
xcomp   topp topn comp_clk comp_p comp_n vdd vss comparator

* ---------------------------------------------------------------- control logic
xlogic  clk rst_n comp_p comp_n phi_s phi_top drv_en comp_clk
+ dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dp9 dp10 dp11 dp12 dp13 dp14 dp15 dp16 dp17 dp18
+ dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12 dn13 dn14 dn15 dn16 dn17 dn18
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout_valid vdd vss sar_ctrl
.ends betsar
