yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set folder build/flow/synth

read_liberty -lib $liberty
yosys read_slang rtl/trim_decoder.sv
hierarchy -check -top trim_decoder
synth -top trim_decoder -flatten

# map to kit cells
abc -liberty $liberty
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

# an output tied straight to an input or another output gets its own buffer
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge

# checks
check -assert
select -assert-none {t:$*}
tee -o $folder/trim_decoder.stat stat -liberty $liberty

write_verilog -noattr -noexpr -nohex -nodec $folder/trim_decoder.v
