intank system testbench, sequencer in d_cosim from a transmit request to the carrier

* Supplies and reference
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd_feed 0.5
lvdd vdd_feed vdd_ip {lbond}
vvddl vddl_ip 0 {vddl}
vvref vref_src 0 1.2
rvref vref_src vref_ip 100

* Clock, reset and request
* Rising clock edges are at 10 ns + k * 31.25 ns. The request is first sampled at 103.8 ns,
* so en rises 512 cycles later at 16.104 us.
vclk clk_a 0 pulse(0 {vddl} 10n 100p 100p 15.525n 31.25n)
vreset reset_a 0 pwl(0 0 40n 0 40.1n {vddl})
vrequest request_a 0 pwl(0 0 100n 0 100.1n {vddl})
aclock [clk_a reset_a request_a] [clk_d reset_d request_d] logic_in
.model logic_in adc_bridge(in_low={vddl/2} in_high={vddl/2} rise_delay=1p fall_delay=1p)

* Tune words, high range
* benches/system.py sets each word to its corner's code for 2.44 GHz before the run.
arange range_select_d logic_one
acoarse3 coarse_word3_d logic_one
acoarse2 coarse_word2_d logic_zero
acoarse1 coarse_word1_d logic_zero
acoarse0 coarse_word0_d logic_zero
afine4 fine_word4_d logic_one
afine3 fine_word3_d logic_zero
afine2 fine_word2_d logic_zero
afine1 fine_word1_d logic_zero
afine0 fine_word0_d logic_zero
.model logic_one d_pullup
.model logic_zero d_pulldown

* Sequencer
* The output delay stands for the flip-flops' clock-to-output time.
asequencer [clk_d reset_d request_d range_select_d
+ coarse_word3_d coarse_word2_d coarse_word1_d coarse_word0_d
+ fine_word4_d fine_word3_d fine_word2_d fine_word1_d fine_word0_d]
+ [bias_en_d en_d ready_d range_d coarse3_d coarse2_d coarse1_d coarse0_d
+ fine4_d fine3_d fine2_d fine1_d fine0_d] sequencer
.model sequencer d_cosim(simulation="ivlng" sim_args=["$ROOT/build/cosim/intank_seq.vvp"] delay=300p)

* Control pins through 500 ohm
adrive [bias_en_d en_d range_d coarse3_d coarse2_d coarse1_d coarse0_d
+ fine4_d fine3_d fine2_d fine1_d fine0_d]
+ [bias_en_drv en_drv range_drv coarse3_drv coarse2_drv coarse1_drv coarse0_drv
+ fine4_drv fine3_drv fine2_drv fine1_drv fine0_drv] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vddl} out_undef={vddl/2} t_rise=100p t_fall=100p)
rbias_en bias_en_drv bias_en_ip 500
ren en_drv en_ip 500
rrange range_drv range_ip 500
rcoarse3 coarse3_drv coarse3_ip 500
rcoarse2 coarse2_drv coarse2_ip 500
rcoarse1 coarse1_drv coarse1_ip 500
rcoarse0 coarse0_drv coarse0_ip 500
rfine4 fine4_drv fine4_ip 500
rfine3 fine3_drv fine3_ip 500
rfine2 fine2_drv fine2_ip 500
rfine1 fine1_drv fine1_ip 500
rfine0 fine0_drv fine0_ip 500

* IP and antenna load
.include $ROOT/ip/t1.spice
.include $ROOT/ip/t2.spice
.include $ROOT/ip/intank.spice
xip vdd_ip 0 vddl_ip vref_ip out bias_en_ip en_ip range_ip coarse3_ip coarse2_ip coarse1_ip coarse0_ip fine4_ip fine3_ip fine2_ip fine1_ip fine0_ip intank
rload out 0 50
cpad out 0 0.3p

* Settle and carrier
* With tmax left out, ngspice takes tmax from tstep, or from tstop/50 under nostepsizelimit,
* and it sets it again on resume. So the settle runs at a coarse step and the carrier,
* from the stop at 16.1 us, at 4 ps.
.tran 4p 16.26u

.control
set num_threads=1
save out bias_en_ip en_ip range_ip coarse3_ip coarse2_ip coarse1_ip coarse0_ip fine4_ip fine3_ip fine2_ip fine1_ip fine0_ip
set nostepsizelimit
stop when time = 16.1u
run
unset nostepsizelimit
resume
wrdata system_out.txt v(out) v(en_ip)
.endc

.end
