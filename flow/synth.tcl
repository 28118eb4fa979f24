set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/rtl
file mkdir $out

yosys read_liberty -lib $liberty

# the package first, then every module
set sources [concat rtl/rx_pkg.sv [lsort [lsearch -all -inline -not [glob rtl/*.sv] rtl/rx_pkg.sv]]]
yosys read_slang --top rx_logic {*}$sources

yosys hierarchy -check -top rx_logic
# slang turns an incomplete always_comb into a loop rather than a latch, so check catches that case
yosys proc
yosys check -assert
yosys select -assert-none t:\$dlatch t:\$adlatch t:\$dlatchsr

yosys synth -top rx_logic -flatten
yosys select -assert-none t:\$_DLATCH_* t:\$_DLATCHSR_* t:\$_SR_*

yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys opt_clean -purge
yosys hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys setundef -zero

yosys check -assert -noinit
yosys select -assert-none t:sg13g2_dl* t:\$*

yosys tee -o $out/stat.txt stat -liberty $liberty
yosys write_verilog -noattr $out/rx_logic.v
