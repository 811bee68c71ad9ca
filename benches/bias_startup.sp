Constant-gm bias start-up from an all-zero state

* SUPPLY RAMP
Vsupply supply 0 PWL(0 0 1u {vdd})
Rsupply supply vdd 4

* BIAS AND ITS CONSUMERS
Xbias vdd 0 ib_amp ib_replica ib_clamp bias
Vamp ib_amp amp_gate 0
XMamp amp_gate amp_gate 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMreplica ib_replica ib_replica 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMclamp ib_clamp ib_clamp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
save i(vamp)
tran 5n 30u 0 5n uic

* SETTLING
* The final current is the last sample at 30 us. A run that is still moving in its
* last third, or that rests near zero current, reports the figure as failed. The time
* counts from the start of the supply ramp, because the bias can settle before the
* ramp ends.
let current = i(vamp)
let last = length(current) - 1
let final = current[last]
let outside = abs(current / final - 1) gt 0.05
let latest = vecmax(time * outside)
if latest gt 20e-6 or final lt 5e-6
  echo "settle_us = failed"
else
  let settle_us = latest * 1e6
  let ib_amp_ua = final * 1e6
  print settle_us
  print ib_amp_ua
end
rusage time
.endc

.end
