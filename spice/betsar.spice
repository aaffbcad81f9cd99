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
xrefbuf vref_in vref_buf vref_buf ibias vdd vss refbuf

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

* ---------------------------------------------------------------- wire loads
* Estimates until the top level is drawn. The array sits in the middle, the
* comparator on its top-plate side, the logic on its right, the bootstrap
* cells at the left end of the driver strip, and the bias beside the buffer.
* Each route is metal 2, 0.14 um wide, at 0.078 fF/um to substrate
* (17.5 aF/um2 of area and 37.76 aF/um of fringe on each edge). Every
* per-length figure is a nominal one of the kit's Magic extraction rules
* (sky130A.tech), and coupling to neighbouring routes is left out.

* reference route
* vref reaches the array from the buffer and its decap, which sit below the
* driver strip, on metal 3, 10 um wide and 150 um long. Its resistance is
* the kit's metal 3 resistor (0.046 ohm/sq at nominal, 0.69 ohm). ngspice
* ignores the model's tref, so the temperature coefficient is taken from
* 27 C in place of 30 C, about 1% of the route's resistance.
* Its capacitance is 0.206 fF/um (12.37 aF/um2 of area, 40.99 aF/um of
* fringe on each edge), half of it at each end.
rroute_vref       vref_buf    vref   sky130_fd_pr__res_generic_m3 w=10 l=150
cwire_vref_buf    vref_buf    vss    15f
cwire_vref        vref        vss    15f

* top plates to the comparator, equal routes, 30 um
cwire_topp        topp        vss    2.3f
cwire_topn        topn        vss    2.3f

* comparator to the logic, 150 um
cwire_comp_p      comp_p      vss    12f
cwire_comp_n      comp_n      vss    12f
cwire_comp_clk    comp_clk    vss    12f

* logic to the driver strip, 120 um on average
cwire_dp0         dp0         vss    9.4f
cwire_dp1         dp1         vss    9.4f
cwire_dp2         dp2         vss    9.4f
cwire_dp3         dp3         vss    9.4f
cwire_dp4         dp4         vss    9.4f
cwire_dp5         dp5         vss    9.4f
cwire_dp6         dp6         vss    9.4f
cwire_dp7         dp7         vss    9.4f
cwire_dp8         dp8         vss    9.4f
cwire_dp9         dp9         vss    9.4f
cwire_dp10        dp10        vss    9.4f
cwire_dp11        dp11        vss    9.4f
cwire_dp12        dp12        vss    9.4f
cwire_dp13        dp13        vss    9.4f
cwire_dp14        dp14        vss    9.4f
cwire_dp15        dp15        vss    9.4f
cwire_dp16        dp16        vss    9.4f
cwire_dp17        dp17        vss    9.4f
cwire_dp18        dp18        vss    9.4f
cwire_dn0         dn0         vss    9.4f
cwire_dn1         dn1         vss    9.4f
cwire_dn2         dn2         vss    9.4f
cwire_dn3         dn3         vss    9.4f
cwire_dn4         dn4         vss    9.4f
cwire_dn5         dn5         vss    9.4f
cwire_dn6         dn6         vss    9.4f
cwire_dn7         dn7         vss    9.4f
cwire_dn8         dn8         vss    9.4f
cwire_dn9         dn9         vss    9.4f
cwire_dn10        dn10        vss    9.4f
cwire_dn11        dn11        vss    9.4f
cwire_dn12        dn12        vss    9.4f
cwire_dn13        dn13        vss    9.4f
cwire_dn14        dn14        vss    9.4f
cwire_dn15        dn15        vss    9.4f
cwire_dn16        dn16        vss    9.4f
cwire_dn17        dn17        vss    9.4f
cwire_dn18        dn18        vss    9.4f

* phases to the strip and the bootstrap cells
cwire_drv_en      drv_en      vss    17f
cwire_phi_s       phi_s       vss    23f
cwire_phi_top     phi_top     vss    23f

* boosted gates to the array edge, 30 um for the sampling switches and
* 100 um for the top-plate reset switches
cwire_vgp         vgp         vss    2.3f
cwire_vgn         vgn         vss    2.3f
cwire_vgt         vgt         vss    7.8f

* bias to the buffer, 60 um
cwire_ibias       ibias       vss    4.7f

* pins to the blocks, 80 um, and rst_n to the logic and the array, 300 um
cwire_vinp        vinp        vss    6.2f
cwire_vinn        vinn        vss    6.2f
cwire_vref_in     vref_in     vss    6.2f
cwire_clk         clk         vss    6.2f
cwire_rst_n       rst_n       vss    23f

* logic to the output pins, 80 um
cwire_dout0       dout0       vss    6.2f
cwire_dout1       dout1       vss    6.2f
cwire_dout2       dout2       vss    6.2f
cwire_dout3       dout3       vss    6.2f
cwire_dout4       dout4       vss    6.2f
cwire_dout5       dout5       vss    6.2f
cwire_dout6       dout6       vss    6.2f
cwire_dout7       dout7       vss    6.2f
cwire_dout8       dout8       vss    6.2f
cwire_dout9       dout9       vss    6.2f
cwire_dout_valid  dout_valid  vss    6.2f
.ends betsar
