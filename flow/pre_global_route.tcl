# Pin access with one access point a pin
# The stock call asks for three, which cost this small block 50 s of CPU against 16 s
# with one, and is run again by the detailed router (DETAILED_ROUTE_ARGS).
rename pin_access radmote_stock_pin_access
proc pin_access {args} {
  radmote_stock_pin_access -min_access_points 1 {*}$args
}
