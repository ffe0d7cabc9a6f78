# ANTENNA MARGIN
# A net left just under an antenna limit by its global route can cross it once detailed routing
# has drawn it, and the repair after detailed routing then costs a whole second routing pass.
# Repairing the global routes again with a 30% margin puts those diodes in ahead of the router.
repair_antennas -ratio_margin 30 -iterations 5
check_placement -verbose
