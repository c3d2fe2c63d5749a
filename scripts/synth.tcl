# housnap control synthesis
yosys read_slang logic/housnap_clock_gate.sv logic/housnap_control.sv
yosys synth -top housnap_control -flatten
yosys dfflibmap -liberty $::env(LIBERTY)
yosys abc -liberty $::env(LIBERTY)
yosys opt_clean -purge
yosys hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys splitnets -ports
yosys stat -liberty $::env(LIBERTY)
yosys write_verilog -noattr -noexpr build/logic/housnap_control.v
yosys write_json build/logic/housnap_control.json
