* trim_set.ctl  trim pins driven with the code in trim_set
let trim_b3 = $trim_rail*floor($trim_set/8)
let trim_b2 = $trim_rail*(floor($trim_set/4) - 2*floor($trim_set/8))
let trim_b1 = $trim_rail*(floor($trim_set/2) - 2*floor($trim_set/4))
let trim_b0 = $trim_rail*($trim_set - 2*floor($trim_set/2))
alter vcode3 dc = $&trim_b3
alter vcode2 dc = $&trim_b2
alter vcode1 dc = $&trim_b1
alter vcode0 dc = $&trim_b0
