* pd held at the level of param pd_level (0 or 1)
vpd spd 0 {pd_level*vdd}
xdrivepd spd pd vdd 0 pin_driver
