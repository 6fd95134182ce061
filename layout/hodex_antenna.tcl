# antenna check of the drawn core, read back from its GDS; run in build/layout/antenna
gds read ../hodex_comparator.gds
if {[lsearch -exact [cellname list allcells] hodex_comparator] < 0} {
    puts "no hodex_comparator in the GDS: the antenna check cannot run"
    quit -noprompt
}
load hodex_comparator
select top cell
extract do local
extract no capacitance
extract no coupling
extract no resistance
extract all
# debug prints each violation with its ratio, gate and metal
antennacheck debug
antennacheck
quit -noprompt
