# ============================================================================
# cifdump.tcl  flat CIF of the core for the kit-rule script
# ============================================================================
# Run in Magic from build/layout after make layout.
gds read laitune_core.gds
load laitune_core
flatten -nolabels laitune_core_flat
load laitune_core_flat
cif write laitune_core_flat
quit -noprompt
