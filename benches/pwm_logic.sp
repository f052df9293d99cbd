Appvane pwm_logic: every order of set, clk, rst, zc and en
.include ../cells/pwm_logic.spice

* SUPPLY
vbat bat 0 {vdd}
rbat bat avin 0.5
cin avin cin_esr 100n
rcin cin_esr 0 10m

* INPUTS
* 1 ns edges through 1 kOhm
ven en_src 0 pwl(
+ 0 0 10n 0 11n {vdd} 1650n {vdd}
+ 1651n 0 1750n 0 1751n {vdd} 2100n {vdd}
+ 2101n 0
+ )
ren en_src en 1k
vset set_src 0 pwl(
+ 0 0 100n 0 101n {vdd} 108n {vdd}
+ 109n 0 500n 0 501n {vdd} 508n {vdd}
+ 509n 0 1005n 0 1006n {vdd} 1013n {vdd}
+ 1014n 0 1110n 0 1111n {vdd} 1118n {vdd}
+ 1119n 0 1200n 0 1201n {vdd} 1208n {vdd}
+ 1209n 0 1500n 0 1501n {vdd} 1508n {vdd}
+ 1509n 0 1700n 0 1701n {vdd} 1708n {vdd}
+ 1709n 0 1800n 0 1801n {vdd} 1808n {vdd}
+ 1809n 0
+ )
rset set_src set 1k
vclk clk_src 0 pwl(
+ 0 0 300n 0 301n {vdd} 320n {vdd}
+ 321n 0 900n 0 901n {vdd} 920n {vdd}
+ 921n 0 1000n 0 1001n {vdd} 1020n {vdd}
+ 1021n 0 1900n 0 1901n {vdd} 1920n {vdd}
+ 1921n 0
+ )
rclk clk_src clk 1k
vrst rst_src 0 pwl(
+ 0 0 515n 0 516n {vdd} 525n {vdd}
+ 526n 0 650n 0 651n {vdd} 670n {vdd}
+ 671n 0 1100n 0 1101n {vdd} 1130n {vdd}
+ 1131n 0 1215n 0 1216n {vdd} 1300n {vdd}
+ 1301n 0
+ )
rrst rst_src rst 1k
vzc zc_src 0 pwl(
+ 0 0 750n 0 751n {vdd} 770n {vdd}
+ 771n 0 1400n 0 1401n {vdd} 1420n {vdd}
+ 1421n 0
+ )
rzc zc_src zc 1k

* DUT AND LOADS
xdut avin 0 en set clk rst zc hs_on ls_on blank pwm_logic
chs hs_on 0 50f ; driver input
cls ls_on 0 50f ; driver input
cblank blank 0 20f ; peak comparator input

.tran 0.1n 2000n

* TIMING
.meas tran t_on when v(hs_on)='vdd/2' rise=1
.meas tran t_unblank when v(blank)='vdd/2' fall=1
.meas tran blank_ns param='(t_unblank-t_on)*1e9'
.meas tran t_set when v(set)='vdd/2' rise=1 td=1190n
.meas tran t_off when v(hs_on)='vdd/2' fall=1 td=1190n
.meas tran min_on_ns param='(t_off-t_set)*1e9'

* CHECKPOINTS
* Each mismatch of hs_on, ls_on or blank against its expected level counts once.
* ENABLE LOW
.meas tran h01 find v(hs_on) at=5n
.meas tran l01 find v(ls_on) at=5n
.meas tran b01 find v(blank) at=5n
.meas tran m01 param='floor(abs(h01/vdd-0)+0.5)+floor(abs(l01/vdd-0)+0.5)+floor(abs(b01/vdd-1)+0.5)'

* SET ALONE
.meas tran h02 find v(hs_on) at=115n
.meas tran l02 find v(ls_on) at=115n
.meas tran b02 find v(blank) at=115n
.meas tran m02 param='floor(abs(h02/vdd-1)+0.5)+floor(abs(l02/vdd-0)+0.5)+floor(abs(b02/vdd-1)+0.5)'

.meas tran h03 find v(hs_on) at=200n
.meas tran l03 find v(ls_on) at=200n
.meas tran b03 find v(blank) at=200n
.meas tran m03 param='floor(abs(h03/vdd-1)+0.5)+floor(abs(l03/vdd-0)+0.5)+floor(abs(b03/vdd-0)+0.5)'

* CLK ALONE, NO ZC
.meas tran h04 find v(hs_on) at=330n
.meas tran l04 find v(ls_on) at=330n
.meas tran b04 find v(blank) at=330n
.meas tran m04 param='floor(abs(h04/vdd-0)+0.5)+floor(abs(l04/vdd-1)+0.5)+floor(abs(b04/vdd-1)+0.5)'

.meas tran h05 find v(hs_on) at=480n
.meas tran l05 find v(ls_on) at=480n
.meas tran b05 find v(blank) at=480n
.meas tran m05 param='floor(abs(h05/vdd-0)+0.5)+floor(abs(l05/vdd-1)+0.5)+floor(abs(b05/vdd-1)+0.5)'

* SET WITH LOW SIDE ON
.meas tran h06 find v(hs_on) at=515n
.meas tran l06 find v(ls_on) at=515n
.meas tran b06 find v(blank) at=515n
.meas tran m06 param='floor(abs(h06/vdd-1)+0.5)+floor(abs(l06/vdd-0)+0.5)+floor(abs(b06/vdd-1)+0.5)'

* RST IN BLANKING
.meas tran h07 find v(hs_on) at=535n
.meas tran l07 find v(ls_on) at=535n
.meas tran b07 find v(blank) at=535n
.meas tran m07 param='floor(abs(h07/vdd-1)+0.5)+floor(abs(l07/vdd-0)+0.5)+floor(abs(b07/vdd-1)+0.5)'

* RST AFTER BLANKING
.meas tran h08 find v(hs_on) at=680n
.meas tran l08 find v(ls_on) at=680n
.meas tran b08 find v(blank) at=680n
.meas tran m08 param='floor(abs(h08/vdd-0)+0.5)+floor(abs(l08/vdd-1)+0.5)+floor(abs(b08/vdd-1)+0.5)'

* ZC IN LOW-SIDE PHASE
.meas tran h09 find v(hs_on) at=780n
.meas tran l09 find v(ls_on) at=780n
.meas tran b09 find v(blank) at=780n
.meas tran m09 param='floor(abs(h09/vdd-0)+0.5)+floor(abs(l09/vdd-0)+0.5)+floor(abs(b09/vdd-1)+0.5)'

.meas tran h10 find v(hs_on) at=800n
.meas tran l10 find v(ls_on) at=800n
.meas tran b10 find v(blank) at=800n
.meas tran m10 param='floor(abs(h10/vdd-0)+0.5)+floor(abs(l10/vdd-0)+0.5)+floor(abs(b10/vdd-1)+0.5)'

* CLK WHILE IDLE
.meas tran h11 find v(hs_on) at=930n
.meas tran l11 find v(ls_on) at=930n
.meas tran b11 find v(blank) at=930n
.meas tran m11 param='floor(abs(h11/vdd-0)+0.5)+floor(abs(l11/vdd-0)+0.5)+floor(abs(b11/vdd-1)+0.5)'

* SET INSIDE CLK
.meas tran h12 find v(hs_on) at=1010n
.meas tran l12 find v(ls_on) at=1010n
.meas tran b12 find v(blank) at=1010n
.meas tran m12 param='floor(abs(h12/vdd-0)+0.5)+floor(abs(l12/vdd-0)+0.5)+floor(abs(b12/vdd-1)+0.5)'

.meas tran h13 find v(hs_on) at=1030n
.meas tran l13 find v(ls_on) at=1030n
.meas tran b13 find v(blank) at=1030n
.meas tran m13 param='floor(abs(h13/vdd-0)+0.5)+floor(abs(l13/vdd-0)+0.5)+floor(abs(b13/vdd-1)+0.5)'

* SET INSIDE RST
.meas tran h14 find v(hs_on) at=1115n
.meas tran l14 find v(ls_on) at=1115n
.meas tran b14 find v(blank) at=1115n
.meas tran m14 param='floor(abs(h14/vdd-0)+0.5)+floor(abs(l14/vdd-0)+0.5)+floor(abs(b14/vdd-1)+0.5)'

.meas tran h15 find v(hs_on) at=1140n
.meas tran l15 find v(ls_on) at=1140n
.meas tran b15 find v(blank) at=1140n
.meas tran m15 param='floor(abs(h15/vdd-0)+0.5)+floor(abs(l15/vdd-0)+0.5)+floor(abs(b15/vdd-1)+0.5)'

* RST HELD THROUGH BLANKING
.meas tran h16 find v(hs_on) at=1230n
.meas tran l16 find v(ls_on) at=1230n
.meas tran b16 find v(blank) at=1230n
.meas tran m16 param='floor(abs(h16/vdd-1)+0.5)+floor(abs(l16/vdd-0)+0.5)+floor(abs(b16/vdd-1)+0.5)'

.meas tran h17 find v(hs_on) at=1310n
.meas tran l17 find v(ls_on) at=1310n
.meas tran b17 find v(blank) at=1310n
.meas tran m17 param='floor(abs(h17/vdd-0)+0.5)+floor(abs(l17/vdd-1)+0.5)+floor(abs(b17/vdd-1)+0.5)'

.meas tran h18 find v(hs_on) at=1430n
.meas tran l18 find v(ls_on) at=1430n
.meas tran b18 find v(blank) at=1430n
.meas tran m18 param='floor(abs(h18/vdd-0)+0.5)+floor(abs(l18/vdd-0)+0.5)+floor(abs(b18/vdd-1)+0.5)'

* ENABLE LOW WHILE ON
.meas tran h19 find v(hs_on) at=1600n
.meas tran l19 find v(ls_on) at=1600n
.meas tran b19 find v(blank) at=1600n
.meas tran m19 param='floor(abs(h19/vdd-1)+0.5)+floor(abs(l19/vdd-0)+0.5)+floor(abs(b19/vdd-0)+0.5)'

.meas tran h20 find v(hs_on) at=1670n
.meas tran l20 find v(ls_on) at=1670n
.meas tran b20 find v(blank) at=1670n
.meas tran m20 param='floor(abs(h20/vdd-0)+0.5)+floor(abs(l20/vdd-0)+0.5)+floor(abs(b20/vdd-1)+0.5)'

.meas tran h21 find v(hs_on) at=1715n
.meas tran l21 find v(ls_on) at=1715n
.meas tran b21 find v(blank) at=1715n
.meas tran m21 param='floor(abs(h21/vdd-0)+0.5)+floor(abs(l21/vdd-0)+0.5)+floor(abs(b21/vdd-1)+0.5)'

.meas tran h22 find v(hs_on) at=1760n
.meas tran l22 find v(ls_on) at=1760n
.meas tran b22 find v(blank) at=1760n
.meas tran m22 param='floor(abs(h22/vdd-0)+0.5)+floor(abs(l22/vdd-0)+0.5)+floor(abs(b22/vdd-1)+0.5)'

.meas tran h23 find v(hs_on) at=1815n
.meas tran l23 find v(ls_on) at=1815n
.meas tran b23 find v(blank) at=1815n
.meas tran m23 param='floor(abs(h23/vdd-1)+0.5)+floor(abs(l23/vdd-0)+0.5)+floor(abs(b23/vdd-1)+0.5)'

.meas tran h24 find v(hs_on) at=1930n
.meas tran l24 find v(ls_on) at=1930n
.meas tran b24 find v(blank) at=1930n
.meas tran m24 param='floor(abs(h24/vdd-0)+0.5)+floor(abs(l24/vdd-1)+0.5)+floor(abs(b24/vdd-1)+0.5)'

* SUMMARY
.meas tran failures param='m01+m02+m03+m04+m05+m06+m07+m08+m09+m10+m11+m12+m13+m14+m15+m16+m17+m18+m19+m20+m21+m22+m23+m24'

.end
