yosys -import

set liberty $::env(SEQ_LIBERTY)
set out $::env(SEQ_OUT)

# READ
read_liberty -lib $liberty
read_slang rtl/wake_seq.sv --top wake_seq
hierarchy -check -top wake_seq

# MAP TO KIT CELLS
synth -top wake_seq -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean

# Constant drivers become tie cells, because the SPICE netlist has no global 1 or 0.
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

# CHECK AND WRITE
check -assert
tee -o $out/wake_seq_stat.txt stat -liberty $liberty
write_json $out/wake_seq.json
write_verilog -noattr $out/wake_seq_cells.v
