bottom-plate switches of an LSB half on their extracted cell
* four unit switches drive the plate load of four units; c moves the plate to vrefn and back to vrefp

Xsw c plate vrefp vrefn vdd vss lsb_switch_4
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrefp vrefp 0 {vdd}
Vrefn vrefn 0 0
Vc c 0 pwl(0 0 1n 0 1.05n {vdd} 11n {vdd} 11.05n 0)
* four units of 133 fF, each against the rest of node A, seen as 0.75 of a unit
Cload plate 0 400f
* marks 1/128 of the span from each reference, where the plate counts as settled
Vlow low 0 {vdd/128}
Vhigh high 0 {vdd - vdd/128}

.control
tran 5p 20n 0 5p
meas tran fall_settle when v(plate)=v(low) fall=last
meas tran rise_settle when v(plate)=v(high) rise=last
let down_ns = (fall_settle - 1n)*1e9
let up_ns = (rise_settle - 11n)*1e9
meas tran q_vrefp_down integ i(vrefp) from=1n to=10n
meas tran q_vrefn_up integ i(vrefn) from=11n to=20n
let settle_ns = max(down_ns, up_ns)
let reference_fc = 1e15*max(abs(q_vrefp_down), abs(q_vrefn_up))
echo "settle_ns = $&settle_ns"
echo "reference_fc = $&reference_fc"
.endc
.end
