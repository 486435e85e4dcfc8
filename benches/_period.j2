* Measure 8 periods after settling through the middle of the last swing; a dead run leaves fmeasured at 0
* The vectors are set again here, because every analysis starts a plot of its own
let fmeasured = 0
let per8 = 0
meas tran vtop max v(out) from={{ settle_from }}u to={{ stop }}u
meas tran vbottom min v(out) from={{ settle_from }}u to={{ stop }}u
let vmiddle = (vtop + vbottom)/2
meas tran per8 trig v(out) val=$&vmiddle rise=1 td={{ settle_from }}u targ v(out) val=$&vmiddle rise=9 td={{ settle_from }}u
if per8 > 0
  let fmeasured = 8/per8
end
