# abstract view of one routed structure, placed on the chip as a macro
foreach name {BLOCK_ODB ABSTRACT_LEF} {
  if {![info exists ::env($name)]} {
    error "$name is not set"
  }
}
if {![file isfile $::env(BLOCK_ODB)]} {
  error "$::env(BLOCK_ODB) is missing; run make design DESIGN=name"
}
read_db $::env(BLOCK_ODB)
file mkdir [file dirname $::env(ABSTRACT_LEF)]

# every routing layer that the block uses is obstructed over its whole area, so the chip's wires pass around it
write_abstract_lef -bloat_occupied_layers $::env(ABSTRACT_LEF)
