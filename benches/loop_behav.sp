fumelo behavioural loop, phase-domain stand-ins for every block

.param kvco=150meg
.param lead=20p
.param vdd=1.2 v0=0.55 f0=8g ndiv=32 fref=250meg
.param icp=500u rz=10.7k c1=15p c2=0.8p
.param tref={1n}
.param fbstart={f0/ndiv*(tref+lead)}

* reference, first rising edge at tref
vref ref 0 pulse(0 {vdd} {tref-25p} 50p 50p {0.5/fref-50p} {1/fref})

* oscillator and divider as a phase integrator
* theta holds the fb phase against a nominal 250 MHz, in cycles, because a node
* that integrated the whole phase would lose picoseconds to its relative tolerance
btheta 0 theta i={kvco*(v(vctrl)-v0)/ndiv}
ctheta theta 0 1
rtheta theta 0 1e12
* tanh gain 28 gives 10-90% edges of about 50 ps
bfb fb 0 v={vdd/2*(1+tanh(28*sin(2*pi*(f0/ndiv*time-fbstart+v(theta)))))}

* tri-state pfd with reset delay
aref [ref fb] [refd fbd] adc
ahigh high pullup
aup high refd NULL reset up NULL dff
adn high fbd NULL reset dn NULL dff
aboth [up dn] both and
adelay both reset delay
aout [up dn] [upa dna] dac
.model adc adc_bridge(in_low=0.59 in_high=0.61 rise_delay=1p fall_delay=1p)
.model pullup d_pullup(load=0)
.model dff d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
.model and d_and(rise_delay=1p fall_delay=1p)
.model delay d_buffer(rise_delay=100p fall_delay=100p)
.model dac dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)

* pump
bcp 0 vctrl i={icp*(v(upa)-v(dna))/vdd}

* filter
rz vctrl zero {rz}
c1 zero 0 {c1}
c2 vctrl 0 {c2}

.ic v(vctrl)={v0} v(zero)={v0} v(theta)=0
.options method=trap reltol=1e-5 abstol=1e-15 vntol=1e-9

.control
set num_threads=1
* adc_bridge switches at the first time point past its threshold, and
* 1 ps steps left a bias of 0.5 ps in the phase error, so steps are 0.25 ps
tran 0.25p 192n 0 0.25p uic
wrdata loop_behav.txt v(ref) v(fb) v(vctrl)
.endc

.end
