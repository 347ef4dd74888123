bottom-plate switches of an LSB half on their extracted cell
* four unit switches of a b half drive the plate load of four units; the request moves the plate from
* vrefn to vrefp and its release back, with sample low

Xsw req 0 plate vrefp vrefn vdd vss lsb_b_switch_4
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrefp vrefp 0 {vdd}
Vrefn vrefn 0 0
Vreq req 0 pwl(0 0 1n 0 1.05n {vdd} 11n {vdd} 11.05n 0)
* four units of 151.6 fF, the SG13G2 10 x 10 um cap_cmim at tt, each against the rest of node A, seen as
* 0.75 of a unit: 455 fF
Cload plate 0 455f
* marks 1/128 of the span from each reference, where the plate counts as settled
Vlow low 0 {vdd/128}
Vhigh high 0 {vdd - vdd/128}

.control
tran 5p 20n 0 5p
meas tran rise_settle when v(plate)=v(high) rise=last
meas tran fall_settle when v(plate)=v(low) fall=last
let up_ns = (rise_settle - 1n)*1e9
let down_ns = (fall_settle - 11n)*1e9
meas tran q_vrefn_up integ i(vrefn) from=1n to=10n
meas tran q_vrefp_down integ i(vrefp) from=11n to=20n
let settle_ns = max(down_ns, up_ns)
let reference_fc = 1e15*max(abs(q_vrefp_down), abs(q_vrefn_up))
echo "settle_ns = $&settle_ns"
echo "reference_fc = $&reference_fc"
.endc
.end
