PAL-2NF1 five-stage buffer chain
* ---------------------------------------------------------------------------
* chain_pal2nf1.sp : PAL-2NF chain ending in a PAL-2NB stage
* ---------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.include stages.inc
.temp 25
.options reltol=1e-4

* corner, clock and widths
.param vdd=1.2 freq=100e6
.param wn=0.3u wp=0.3u wc=0.3u wf=0.3u
.param wn_out=0.3u wp_out=0.3u wc_out=0.3u wf_out=0.3u
.param period={1/freq} edge={period/100}

* well bias and power clocks
VVDD vdd 0 {vdd}
B0 pc0 0 V = {vdd}/2*(1 - cos(2*pi*{freq}*time))
B1 pc1 0 V = {vdd}/2*(1 - cos(2*pi*{freq}*time - pi/2))
B2 pc2 0 V = {vdd}/2*(1 - cos(2*pi*{freq}*time - pi))
B3 pc3 0 V = {vdd}/2*(1 - cos(2*pi*{freq}*time - 3*pi/2))

* 0101 input, edges at the PC0 minimum
VA  a  0 PULSE(0 {vdd} {period-edge/2} {edge} {edge} {period-edge} {2*period})
VAB ab 0 PULSE({vdd} 0 {period-edge/2} {edge} {edge} {period-edge} {2*period})

* chain
X1 a  ab  y1 yb1 pc0 vdd 0 wa_pal2n_buf wn={wn} wp={wp} wc={wc}
X2 y1 yb1 y3 yb3 y2 yb2 pc1 vdd 0 wa_pal2nf_buf_1 wn={wn} wp={wp} wc={wc} wf={wf}
X3 y2 yb2 y4 yb4 y3 yb3 pc2 vdd 0 wa_pal2nf_buf_1 wn={wn} wp={wp} wc={wc} wf={wf}
X4 y3 yb3 y5 yb5 y4 yb4 pc3 vdd 0 wa_pal2nf_buf_1 wn={wn} wp={wp} wc={wc} wf={wf}
X5 y4 yb4 y5 yb5 pc0 vdd 0 wa_pal2nb_buf wn={wn_out} wp={wp_out} wc={wc_out}

* load
CY  y5  0 20f
CYB yb5 0 20f

.tran {period/1000} {13*period} 0 {period/1000}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata waves.txt v(pc0) v(pc1) v(pc2) v(pc3) v(a) v(ab) v(y1) v(yb1) v(y2) v(yb2) v(y3) v(yb3) v(y4) v(yb4) v(y5) v(yb5)
quit
.endc

.end
