set liberty $::env(LIBERTY)
set rtl $::env(RTL)
set netlist $::env(NETLIST)

# READ
yosys read_liberty -lib $liberty
yosys read_verilog -sv $rtl

# MAP
yosys synth -top tobera_logic -flatten
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys opt_clean -purge

# OUTPUT DRIVERS
# Every output gets its own buf_2 because each switch line carries the gates of two dac
# cells (about 30 fF with wire), and the pin BIT would otherwise share its net with d.
yosys iopadmap -bits -outpad sky130_fd_sc_hd__buf_2 A:X
yosys opt_clean -purge

# CHECK AND WRITE
yosys check -assert -noinit
yosys stat -liberty $liberty
yosys write_json $netlist
