# Taps
# tapcell staggers the taps of neighbouring rows, so a distance of d gives a pitch of about 2d in
# the middle rows. We pass half of the template's 28 um, which gives 27.6 um there and 13.8 um in
# the end rows. re12_tap also closes both ends of every row, because tapcell alone leaves up to a
# whole pitch between a row's end and its first tap.
set tap_spacing 28.0
tapcell \
  -distance [expr {$tap_spacing / 2}] \
  -tapcell_master "$::env(TAP_CELL_NAME)" \
  -endcap_master "$::env(TAP_CELL_NAME)"
