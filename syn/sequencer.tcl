# ==============================================================================
# sequencer.tcl : Yosys synthesis of the sequencer to sg13g2_stdcell
# ==============================================================================

yosys -import

set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set kit      $pdk_root/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty  $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set build    build/sequencer

# kit cells in their subcircuit pin order, so write_spice keeps it
read_verilog -lib $build/kit_cells.v
read_slang rtl/sequencer.sv --top sequencer -Wno-unconnected-inout-port

# delay cells and phase gates stay as instantiated
setattr -set keep 1 t:sg13g2_*

synth -top sequencer -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
splitnets
opt_clean -purge

# constant inputs of the start and flag registers
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

check -assert
stat -liberty $liberty
write_verilog -noattr $build/sequencer.v
# write_spice leaves the top module flat unless it loses its top mark
setattr -mod -unset top sequencer
write_spice $build/sequencer_raw.spice
