# Rebuild the interlockdbl rows removed before pdngen.
set block [ord::get_db_block]
foreach row $::interlock_hidden_rows {
  lassign $row name site x y orient direction count spacing
  odb::dbRow_create $block $name $site $x $y $orient $direction $count $spacing
}
puts "pdn: restored [llength $::interlock_hidden_rows] interlockdbl rows"
