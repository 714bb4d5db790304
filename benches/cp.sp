gavel-hold cp: pump currents at VDD/2, the block alone
* IB is an ideal 5 uA sink, as the bias block's NMOS mirror is.

Vdd vdd 0 {vdd}
Iib ib 0 5u
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Xcp up upb dn dnb out vdd 0 ib cp
Vout out 0 {vdd/2}

.csparam vdd_val={vdd}

.control
set num_threads=1

* UP ON
alter vup dc = $&vdd_val
alter vupb dc = 0
op
let icp_up_ua = i(vout)*1e6
echo "icp_up_ua = $&icp_up_ua"

* DOWN ON
alter vup dc = 0
alter vupb dc = $&vdd_val
alter vdn dc = $&vdd_val
alter vdnb dc = 0
op
let icp_dn_ua = -i(vout)*1e6
echo "icp_dn_ua = $&icp_dn_ua"
let icp_mismatch_pct = abs(op1.icp_up_ua/icp_dn_ua - 1)*100
echo "icp_mismatch_pct = $&icp_mismatch_pct"
.endc
.end
