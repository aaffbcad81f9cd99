# ----------------------------------------------------------------------------
# synth.tcl
# Yosys synthesis of sar_ctrl to sky130_fd_sc_hd
# ----------------------------------------------------------------------------
# Run from the repository root with TMPDIR=/tmp: yosys -c flow/synth.tcl
yosys -import

if {[info exists ::env(PDK_ROOT)]} {
    set pdk_root $::env(PDK_ROOT)
} else {
    set pdk_root /opt/pdk
}
set liberty $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out_dir build/logic

# Power-management, probe and delay cells have no place in this netlist,
# and lpflow cells carry extra supply pins that the SPICE writer rejects.
set dont_use {
    *__lpflow_* *__probe* *__dlygate* *__dlymetal* *__clkdly*
    *__fill* *__tap* *__decap* *__diode* *__macro_sparecell*
}
set dont_use_args {}
foreach pattern $dont_use {
    lappend dont_use_args -dont_use $pattern
}

# ---------------------------------------------------------------- read
read_liberty -lib $liberty
read_slang -D SYNTHESIS --top sar_ctrl rtl/sar_ctrl.sv
hierarchy -check -top sar_ctrl

# ---------------------------------------------------------------- generic
synth -top sar_ctrl -flatten
opt -purge

# ---------------------------------------------------------------- map
dfflibmap -liberty $liberty {*}$dont_use_args
abc -liberty $liberty {*}$dont_use_args
opt_clean -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -undriven -zero
opt_clean -purge

# ---------------------------------------------------------------- check
check -assert -noinit
stat -liberty $liberty

# ---------------------------------------------------------------- write
file mkdir $out_dir
write_verilog -noattr -noexpr $out_dir/sar_ctrl.v
# Keep the used kit cells as blackboxes, for the pin directions of open pins.
hierarchy -top sar_ctrl -purge_lib
write_json $out_dir/sar_ctrl.json
