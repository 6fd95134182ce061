# After global routing: its write_ref_sdc.tcl redefines the clock with the period alone, which drops the
# 45 % waveform from every later stage's SDC. Read the SDC again, with the tree built.
read_sdc $::env(HODEX_SDC)
set_propagated_clock [all_clocks]
