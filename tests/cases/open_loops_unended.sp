open_loops deck: parts that never end
vsup vdd 0 1.8
* begin amplifier parts
xota vdd 0 elp inn_gate op on cmc_gate vbn ota
.end
