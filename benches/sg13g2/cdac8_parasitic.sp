node B parasitic of the whole cdac8 from node B voltage ratios
* sample high holds every MSB plate on vinp or vinn, sample_top low leaves node B floating behind its reset, and
* with no request each LSB a half sits on vrefp and each b half on vrefn through its switch. Node B is not a port,
* so one AC run per drive: vrefp, vrefn, both nodes A, then a current into node B for the scale. Node B moves
* by C_a/C_total, C_b/C_total and C_atten/C_total of the first three drives.
*
* The LSB array is whatever couples node B to an LSB plate, the MIM units and the wiring beside them alike, and
* the attenuation capacitor whatever couples it to node A. Everything else on node B counts as parasitic: wiring
* to vss, vdd, vcm, sample_top, the reset's inverted gate, the control lines and the MSB plates (held by vinp and
* vinn), and the reset switches' junctions and overlaps. Both node Bs move together under every drive, so a
* capacitor between them would not be seen.
*
* The real part of node B's admittance, mostly the plate switches' resistance, drops out of the figures.
* On the SG13G2 block the vrefp and vrefn ratios agree within 0.1 % at all three corners, and Cp moves by
* under 0.3 fF from corner to corner.

Xdut vinp vinn vrefp vrefn vcm topp topn vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd vss cdac8

Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vdd/2}
Vinp vinp 0 {vdd/2}
Vinn vinn 0 {vdd/2}
Vrefp vrefp 0 dc {vdd} ac 0
Vrefn vrefn 0 dc 0 ac 0
Vtopp topp 0 dc {vdd/2} ac 0
Vtopn topn 0 dc {vdd/2} ac 0

* Left alone, node B settles at DC where the leakage currents on it balance, 0.97 V instead of vcm's 0.54 V at
* ss_hot, while a conversion starts from vcm and is far too short to drift. These resistors hold the junctions
* within 20 mV of the bias of a conversion, and their conductance drops out of the figures like any other.
Rhold_p xdut.midp vcm 100meg
Rhold_n xdut.midn vcm 100meg

* The default solver finds no operating point of the SG13G2 block by gmin stepping and falls back on source
* stepping, some 25 s for each of the five analyses, while KLU finds the same point in about 2 s.
.options klu

* one ampere into each node B in the last run, so node B's admittance is the inverse of its voltage
Iscale_p 0 xdut.midp dc 0 ac 0
Iscale_n 0 xdut.midn dc 0 ac 0

.control
op
let node_b_dc_p = v(xdut.midp)
let node_b_dc_n = v(xdut.midn)
echo "node_b_dc_p = $&node_b_dc_p"
echo "node_b_dc_n = $&node_b_dc_n"

* one run per drive, each kept by its plot's name
alter vrefp acmag = 1
ac lin 1 1meg 1meg
let node_b_p = v(xdut.midp)
let node_b_n = v(xdut.midn)
set vrefp_run = $curplot
alter vrefp acmag = 0

alter vrefn acmag = 1
ac lin 1 1meg 1meg
let node_b_p = v(xdut.midp)
let node_b_n = v(xdut.midn)
set vrefn_run = $curplot
alter vrefn acmag = 0

alter vtopp acmag = 1
alter vtopn acmag = 1
ac lin 1 1meg 1meg
let node_b_p = v(xdut.midp)
let node_b_n = v(xdut.midn)
set top_run = $curplot
alter vtopp acmag = 0
alter vtopn acmag = 0

alter iscale_p acmag = 1
alter iscale_n acmag = 1
ac lin 1 1meg 1meg
let omega = 2*pi*1e6

* ratios
let vrefp_p = {$vrefp_run}.node_b_p
let vrefn_p = {$vrefn_run}.node_b_p
let top_p = {$top_run}.node_b_p
let vrefp_n = {$vrefp_run}.node_b_n
let vrefn_n = {$vrefn_run}.node_b_n
let top_n = {$top_run}.node_b_n
let vrefp_ratio_p = real(vrefp_p)
let vrefn_ratio_p = real(vrefn_p)
let atten_ratio_p = real(top_p)
let vrefp_ratio_n = real(vrefp_n)
let vrefn_ratio_n = real(vrefn_n)
let atten_ratio_n = real(top_n)

* the real part of this quotient is Cp over the LSB array, a conductance on node B falls into its imaginary part
let pct_p = 100*real((1 - vrefp_p - vrefn_p - top_p)/(vrefp_p + vrefn_p))
let pct_n = 100*real((1 - vrefp_n - vrefn_n - top_n)/(vrefp_n + vrefn_n))
let lsb_top_pct = max(pct_p, pct_n)

* absolute values from node B's admittance
let admittance_p = 1/v(xdut.midp)
let admittance_n = 1/v(xdut.midn)
let total_ff_p = 1e15*imag(admittance_p)/omega
let total_ff_n = 1e15*imag(admittance_n)/omega
let lsb_array_ff_p = 1e15*imag((vrefp_p + vrefn_p)*admittance_p)/omega
let lsb_array_ff_n = 1e15*imag((vrefp_n + vrefn_n)*admittance_n)/omega
let atten_ff_p = 1e15*imag(top_p*admittance_p)/omega
let atten_ff_n = 1e15*imag(top_n*admittance_n)/omega
let cp_ff_p = total_ff_p - lsb_array_ff_p - atten_ff_p
let cp_ff_n = total_ff_n - lsb_array_ff_n - atten_ff_n
let node_b_ff = max(cp_ff_p, cp_ff_n)

echo "vrefp_ratio_p = $&vrefp_ratio_p"
echo "vrefn_ratio_p = $&vrefn_ratio_p"
echo "atten_ratio_p = $&atten_ratio_p"
echo "vrefp_ratio_n = $&vrefp_ratio_n"
echo "vrefn_ratio_n = $&vrefn_ratio_n"
echo "atten_ratio_n = $&atten_ratio_n"
echo "pct_p = $&pct_p"
echo "pct_n = $&pct_n"
echo "total_ff_p = $&total_ff_p"
echo "total_ff_n = $&total_ff_n"
echo "lsb_array_ff_p = $&lsb_array_ff_p"
echo "lsb_array_ff_n = $&lsb_array_ff_n"
echo "atten_ff_p = $&atten_ff_p"
echo "atten_ff_n = $&atten_ff_n"
echo "cp_ff_p = $&cp_ff_p"
echo "cp_ff_n = $&cp_ff_n"
echo "node_b_ff = $&node_b_ff"
echo "lsb_top_pct = $&lsb_top_pct"
.endc
.end
