pair 7 settling of the whole cdac8 at node A of both sides
* both inputs sit at vcm, so node A starts at vcm on each side and only pair 7 moves it; dn[7] lowers the
* a half of pair 7 on the P side (topp falls) and raises its b half on the N side (topn rises)

Xdut vin vin vrefp vrefn vcm topp topn sample sample_top 0 0 0 0 0 0 0 request 0 0 0 0 0 0 vdd vss cdac8
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrefp vrefp 0 {vdd}
Vrefn vrefn 0 0
Vcm vcm 0 {vdd/2}
Vin vin 0 {vdd/2}

* reset opens at 1 ns, sampling ends at 1.5 ns, the request rises 5 ns later once the MSB plates rest in
* the recycling state
Vsample_top sample_top 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
Vsample sample 0 pwl(0 {vdd} 1.5n {vdd} 1.55n 0)
Vrequest request 0 pwl(0 0 6.5n 0 6.55n {vdd})

* KLU runs the SKY130 block at tt in 125 s in place of 222 s, with the same settling time at every corner.
.options klu

.control
tran 5p 21.5n 0 5p

* request and node A before it
meas tran supply find v(vdd) at=6.5n
let supply_mid = supply/2
meas tran request_mid when v(request)=$&supply_mid rise=1
meas tran p_start find v(topp) at=6.5n
meas tran n_start find v(topn) at=6.5n

* final values
* The run goes on 15 ns past the request, three times the 5 ns limit, so an exponential tail that comes
* within 1/128 of its step inside the limit ends within 1/128 of 1/128 of the band, and the end value can
* stand for the final one.
meas tran p_final find v(topp) at=21.5n
meas tran n_final find v(topn) at=21.5n
let p_step = p_final - p_start
let n_step = n_final - n_start
let p_band = abs(p_step)/128
let n_band = abs(n_step)/128

* direction of the steps
* Each node must pass a tenth of vdd, some 40 % of its nominal step of 8/31.75 vdd, in its own direction,
* or the measure fails and voids the run, so a plate that does not move or a step of the wrong sign is never
* read as settled.
let p_half = p_start - supply/10
let n_half = n_start + supply/10
meas tran p_half_time when v(topp)=$&p_half fall=1 from=6.5n
meas tran n_half_time when v(topn)=$&n_half rise=1 from=6.5n

* driver delay to the switch gates
meas tran p_gate when v(xdut.xmsb4a_p.gn)=$&supply_mid rise=1 from=6.5n
meas tran n_gate when v(xdut.xmsb4b_n.gp)=$&supply_mid fall=1 from=6.5n

* last entry into the band
let p_edge = p_final + p_band
let n_edge = n_final - n_band
meas tran p_enter when v(topp)=$&p_edge fall=last
meas tran n_enter when v(topn)=$&n_edge rise=last

* last exit through the far edge
* An overshoot leaves the band through the other edge, which a clean approach never crosses, so that
* crossing is measured only when a sample beyond it exists, and a missing one reads as no overshoot.
let after = time gt 6.5n
let p_far = p_final - p_band
let n_far = n_final + n_band
let p_beyond = vecmax(time * after * (v(topp) lt p_far))
let n_beyond = vecmax(time * after * (v(topn) gt n_far))
let p_leave = 0
let n_leave = 0
if p_beyond > 0
  meas tran p_leave when v(topp)=$&p_far rise=last from=6.5n
end
if n_beyond > 0
  meas tran n_leave when v(topn)=$&n_far fall=last from=6.5n
end

* drift over the last 5 ns
* A node that still moves by more than a quarter of its band over the last 5 ns has a slow tail that the end
* value does not show, and counts as not settled within the run.
meas tran p_late find v(topp) at=16.5n
meas tran n_late find v(topn) at=16.5n
let p_drift = abs(p_final - p_late)
let n_drift = abs(n_final - n_late)

let p_entry_ns = (p_enter - request_mid)*1e9
let n_entry_ns = (n_enter - request_mid)*1e9
let p_settle_ns = (max(p_enter, p_leave) - request_mid)*1e9
let n_settle_ns = (max(n_enter, n_leave) - request_mid)*1e9
if p_drift > p_band/4
  let p_settle_ns = (21.5e-9 - request_mid)*1e9
end
if n_drift > n_band/4
  let n_settle_ns = (21.5e-9 - request_mid)*1e9
end
let msb_settle_ns = max(p_settle_ns, n_settle_ns)
let p_step_mv = p_step*1e3
let n_step_mv = n_step*1e3
let p_half_ns = (p_half_time - request_mid)*1e9
let n_half_ns = (n_half_time - request_mid)*1e9
let p_driver_ns = (p_gate - request_mid)*1e9
let n_driver_ns = (n_gate - request_mid)*1e9
echo "msb_settle_ns = $&msb_settle_ns"
echo "p_settle_ns = $&p_settle_ns"
echo "n_settle_ns = $&n_settle_ns"
echo "p_entry_ns = $&p_entry_ns"
echo "n_entry_ns = $&n_entry_ns"
echo "p_step_mv = $&p_step_mv"
echo "n_step_mv = $&n_step_mv"
echo "p_half_ns = $&p_half_ns"
echo "n_half_ns = $&n_half_ns"
echo "p_driver_ns = $&p_driver_ns"
echo "n_driver_ns = $&n_driver_ns"
let p_drift_mv = p_drift*1e3
let n_drift_mv = n_drift*1e3
echo "p_drift_mv = $&p_drift_mv"
echo "n_drift_mv = $&n_drift_mv"
.endc
.end
