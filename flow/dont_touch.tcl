# The break-before-make delay lines and the tracking latch are instantiated on purpose, so no repair
# step may remove, resize or bypass them.
set kept {sg13g2_dlygate4sd3_1 sg13g2_dlhrq_1}
set count 0
foreach inst [[ord::get_db_block] getInsts] {
  if { [lsearch -exact $kept [[$inst getMaster] getName]] >= 0 } {
    $inst setDoNotTouch 1
    incr count
  }
}
puts "dont_touch on $count instances"
