node B parasitic of the cdac8 capacitor array
* per side, three copies of the array: node B driven, the LSB bottom plates driven, node A driven

* P side
XPB 0 pb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 cdac8_array
VPB pb 0 dc 0 ac 1
XPL 0 pl 0 0 0 0 0 0 0 0 pld pld pld pld pld pld 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 cdac8_array
VPL pld 0 dc 0 ac 1
VPLM pl 0 0
XPA pad pa 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 cdac8_array
VPA pad 0 dc 0 ac 1
VPAM pa 0 0

* N side
XNB 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 nb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 cdac8_array
VNB nb 0 dc 0 ac 1
XNL 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 nl 0 0 0 0 0 0 0 0 nld nld nld nld nld nld 0 cdac8_array
VNL nld 0 dc 0 ac 1
VNLM nl 0 0
XNA 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 nad na 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 cdac8_array
VNA nad 0 dc 0 ac 1
VNAM na 0 0

.control
ac lin 1 1meg 1meg
let omega = 2*pi*1e6
let total_p = abs(imag(i(vpb)))/omega
let lsb_p = abs(imag(i(vplm)))/omega
let atten_p = abs(imag(i(vpam)))/omega
let total_n = abs(imag(i(vnb)))/omega
let lsb_n = abs(imag(i(vnlm)))/omega
let atten_n = abs(imag(i(vnam)))/omega
let cp_p = total_p - lsb_p - atten_p
let cp_n = total_n - lsb_n - atten_n
let pct_p = 100*cp_p/lsb_p
let pct_n = 100*cp_n/lsb_n
let lsb_top_pct = max(pct_p, pct_n)
let node_b_ff = 1e15*max(cp_p, cp_n)
let lsb_array_ff = 1e15*lsb_p
let atten_ff = 1e15*atten_p
echo "lsb_array_ff = $&lsb_array_ff"
echo "atten_ff = $&atten_ff"
echo "node_b_ff = $&node_b_ff"
echo "lsb_top_pct = $&lsb_top_pct"
.endc
.end
