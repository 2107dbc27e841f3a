* ----------------------------------------------------------------------------
* package_supply.sp  package supply path, board to die
* ----------------------------------------------------------------------------
* Not scaled by corner, because the package does not follow the die.

.subckt package_supply board die
Rpkg  board  mid  0.1
Lpkg  mid    die  0.5n
.ends package_supply
