Irota loop on behavioural blocks, k = 8, m = 1

.param kref=8 mfb=1 iu=2u icp={kref*iu}
.param fcenter=312.5e6 vstart=0.80
.param rz=15k c1=75p c2=2.5p

* reference at 312.5 MHz
aref refa ref_in dclk
.model dclk d_osc(cntl_array=[0 1] freq_array=[312.5e6 312.5e6] duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)
vrefc refa 0 0

* ring as a controlled oscillator, about 140 MHz/V at 312.5 MHz
* The loop starts 50 mV below its lock voltage, so it must pull in frequency and phase.
avco vctrl ring dvco
.model dvco d_osc(cntl_array=[0 0.5 0.85 1.2 2] freq_array=[182.0e6 252.0e6 {fcenter} 368.0e6 494.0e6] duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)

* dividers
aref_div ref_in ref_k dref
.model dref d_fdiv(div_factor={kref} high_cycles={kref/2} i_count=0 rise_delay=1e-12 fall_delay=1e-12)
afb_div ring fb dfb
.model dfb d_fdiv(div_factor={8*mfb} high_cycles={4*mfb} i_count=0 rise_delay=1e-12 fall_delay=1e-12)

* tri-state PFD with 200 ps reset delay
aup one ref_k nul rst up upn dff
adn one fb nul rst dn dnn dff
.model dff d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=200e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)
aand [up dn] rst dand
.model dand d_and(rise_delay=1e-12 fall_delay=1e-12)
aone one dhigh
.model dhigh d_pullup(load=0)
anul nul dlow
.model dlow d_pulldown(load=0)

* pump and filter
abr [up dn] [vup vdn] dac
.model dac dac_bridge(out_low=0 out_high=1 t_rise=20e-12 t_fall=20e-12)
bpump 0 vctrl i={icp*(v(vup)-v(vdn))}
rz vctrl vz {rz}
c1 vz 0 {c1}
c2 vctrl 0 {c2}

.ic v(vctrl)={vstart} v(vz)={vstart}
.control
set num_threads=1
tran 20p 8u uic
wrdata loop_behavioural.txt v(vctrl)
meas tran vend avg v(vctrl) from=7u to=8u
echo vctrl_end = $&vend
.endc
.end
