bottom-plate switches of an MSB half on their extracted cell
* eight unit switches of an a half drive the plate load of pair 7's half; the plate samples vin, moves to
* vrefp when s falls, and to vrefn when the request rises

Xsw req s vin plate vrefp vrefn vdd vss msb_a_switch_8
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrefp vrefp 0 {vdd}
Vrefn vrefn 0 0
Vin vin 0 {vdd/2}
Vs s 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
Vreq req 0 pwl(0 0 6n 0 6.05n {vdd})
* eight units of 151.6 fF, the SG13G2 10 x 10 um cap_cmim at tt, against the rest of node A, seen as 0.75
* of them: 910 fF
Cload plate 0 910f
* marks 1/128 of the span from each reference, where the plate counts as settled
Vlow low 0 {vdd/128}
Vhigh high 0 {vdd - vdd/128}

.control
tran 5p 16n 0 5p
meas tran up_settle when v(plate)=v(high) rise=last
meas tran down_settle when v(plate)=v(low) fall=last
meas tran q_vin integ i(vin) from=1.1n to=6n
let up_ns = (up_settle - 1n)*1e9
let down_ns = (down_settle - 6n)*1e9
let settle_ns = max(up_ns, down_ns)
echo "settle_ns = $&settle_ns"
echo "down_ns = $&down_ns"
.endc
.end
