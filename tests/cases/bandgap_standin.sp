.subckt bandgap vdd vss vref ibias
* the inner nets that the benches set or probe
ra a vss 1meg
rb b vss 1meg
rpg pg vss 1meg
ro o vss 1meg
$vref
$bias
.ends bandgap

.subckt bandgap_load ibias vss
rload ibias vss 100k
.ends bandgap_load
