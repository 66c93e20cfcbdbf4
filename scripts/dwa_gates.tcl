yosys -import
set liberty $::env(LIBERTY)

read_slang rtl/dwa.sv --top dwa
synth -top dwa -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean
tee -o build/rtl/dwa_gates.stat stat
write_json build/rtl/dwa_gates.json
