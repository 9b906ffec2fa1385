# Remove the interlockdbl rows and keep what is needed to rebuild them.
set ::interlock_hidden_rows {}
set block [ord::get_db_block]
foreach row [$block getRows] {
  set site [$row getSite]
  if { [$site getName] != "interlockdbl" } {
    continue
  }
  set origin [$row getOrigin]
  lappend ::interlock_hidden_rows [list [$row getName] $site [lindex $origin 0] [lindex $origin 1] \
    [$row getOrient] [$row getDirection] [$row getSiteCount] [$row getSpacing]]
  odb::dbRow_destroy $row
}
puts "pdn: hid [llength $::interlock_hidden_rows] interlockdbl rows"
