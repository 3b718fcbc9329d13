# WORST SLACK AT EACH CORNER
# The flow's own metrics hold only the worst over both corners, so each corner's goes beside it.
foreach corner $::env(CORNERS) {
  utl::metric_float "timing__setup__ws__corner:$corner" [sta::worst_slack -corner $corner -max]
  utl::metric_float "timing__hold__ws__corner:$corner" [sta::worst_slack -corner $corner -min]
}
