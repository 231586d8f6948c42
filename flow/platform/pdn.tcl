source $::env(PLATFORM_DIR)/global_connect.tcl
set_voltage_domain -name CORE -power VPWR -ground VGND

# met1 rails on the cell rails, fed from both ends by a met4 and met5 ring
define_pdn_grid -name core -voltage_domains CORE -pins {met4 met5}
add_pdn_ring -grid core -layers {met4 met5} -widths 1.6 -spacings 1.6 -core_offsets 1.6
add_pdn_stripe -grid core -layer met1 -width $::env(XL_RAIL_WIDTH) -followpins -extend_to_core_ring
add_pdn_connect -grid core -layers {met1 met4}
add_pdn_connect -grid core -layers {met4 met5}

# met4 straps at sky130hd's pitch where the core is wide enough for a pair, because pdngen refuses a
# strap pitch wider than the core
set pitch 27.14
set block [ord::get_db_block]
if { [[$block getCoreArea] dx] > 2 * $pitch * [$block getDbUnitsPerMicron] } {
  add_pdn_stripe -grid core -layer met4 -width 1.6 -pitch $pitch -offset [expr { $pitch / 2 }] \
    -extend_to_core_ring
}
