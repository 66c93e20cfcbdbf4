yosys -import
set liberty $::env(LIBERTY)

# The power bench starts after the start-up interval, so these gates have none. read_slang
# elaborates as it reads, so the parameter is set here and not by chparam, which it rejects.
read_slang rtl/dwa.sv --top dwa -G STARTUP_CYCLES=0
synth -top dwa -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean
tee -o build/rtl/dwa_gates_no_interval.stat stat
write_json build/rtl/dwa_gates_no_interval.json
