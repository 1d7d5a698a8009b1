yosys -import

set out build/logic/pol_seq.v
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

read_liberty -lib $liberty
read_slang rtl/pol_seq.sv
synth -top pol_seq -flatten

# MAPPING
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
splitnets -ports
opt_clean -purge

check -assert
stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $out
