PAL-2N first stage with a CMOS input moving during hold
* ---------------------------------------------------------------------------
* input_hold.sp : first-stage input edges at the PCy peak
* ---------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.include stages.inc
.temp 25
.options reltol=1e-4

* corner, clock, widths and input timing
.param vdd=1.2 freq=100e6 shift=0.5
.param wn=0.3u wp=0.3u wc=0.3u wf=0.3u
.param wn_out=0.3u wp_out=0.3u wc_out=0.3u wf_out=0.3u
.param period={1/freq} edge={period/100}

* well bias and power clocks
VVDD vdd 0 {vdd}
B0 pc0 0 V = {vdd}/2*(1 - cos(2*pi*{freq}*time))
B1 pc1 0 V = {vdd}/2*(1 - cos(2*pi*{freq}*time - pi/2))

* 0101 input, edges delayed by shift periods from the PC0 minimum
VA  a  0 PULSE(0 {vdd} {(1+shift)*period-edge/2} {edge} {edge} {period-edge} {2*period})
VAB ab 0 PULSE({vdd} 0 {(1+shift)*period-edge/2} {edge} {edge} {period-edge} {2*period})

* first stage and the stage it drives
X1 a  ab  y1 yb1 pc0 vdd 0 wa_pal2n_buf wn={wn} wp={wp} wc={wc}
X2 y1 yb1 y2 yb2 pc1 vdd 0 wa_pal2n_buf wn={wn} wp={wp} wc={wc}

.tran {period/1000} {13*period} 0 {period/1000}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata waves.txt v(pc0) v(pc1) v(a) v(ab) v(y1) v(yb1) v(y2) v(yb2)
quit
.endc

.end
