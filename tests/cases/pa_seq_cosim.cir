pa_seq RTL through d_cosim with ideal sources
.param vdd=1.2
.include pa_seq_rtl.inc

* Sources. rst_n is low from time zero and released before the clock starts.
Vclk clk 0 pulse(0 {vdd} 11.64n 50p 50p 1.59n 3.28n)
Vrst rst_n 0 pwl(0 0 10n 0 10.05n {vdd})
* A long request, then one clock period of request
Ven en 0 pwl(0 0 20.5n 0 20.55n {vdd} 100.5n {vdd} 100.55n 0
+ 130.5n 0 130.55n {vdd} 133.78n {vdd} 133.83n 0)
* lp high for the long request only, falling partway through it
Vlp lp 0 pwl(0 0 15n 0 15.05n {vdd} 59.3n {vdd} 59.35n 0)

Xsequencer clk rst_n en lp drv_on rf_on clamp bias_on fast ready lp_on pa_seq_rtl

* Loads
Rdrv_on drv_on 0 100k
Rrf_on rf_on 0 100k
Rclamp clamp 0 100k
Rbias_on bias_on 0 100k
Rfast fast 0 100k
Rready ready 0 100k
Rlp_on lp_on 0 100k

.control
set wr_singlescale
set wr_vecnames
tran 5p 160n
wrdata pa_seq_cosim.txt v(clk) v(rst_n) v(en) v(lp) v(drv_on) v(rf_on) v(clamp) v(bias_on) v(fast) v(ready) v(lp_on)
.endc
.end
