* fixture with one block of parts
vsup vdd 0 1.8
* begin amplifier parts
.include no_such_part.spice
xota vdd 0 elp inn_gate op on cmc_gate vbn ota
* end amplifier parts
rload op 0 1meg
