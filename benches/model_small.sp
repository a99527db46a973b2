static and small-signal runs of the drivers, array, bias and loads
* static states with every tap at 0 and each tap alone at 1, then the
* small-signal runs at all zeros and at code 0 (taps 3 to 11 at 1). KLU
* breaks .noise, so this deck runs on the default solver

.include cells/ventap.spice

* every operating point here fails the plain Newton start and ends in gmin
* stepping, so the start is skipped: four points at tt took 23 s of CPU
* instead of 34 s, with the same levels to 1 nV (a trial deck of four of
* these points at tt, extracted array)
.option noopiter

vdd vdd 0 {vdd}
iref 0 iref dc 10u ac 0
rpd 0 pd 100
rsleep 0 sleep 100
rmute 0 mute 100
rboost 0 boost 100
rtie 0 tie 100

vq3 q3 0 0
vqb3 qb3 0 {vdd}
vq4 q4 0 0
vqb4 qb4 0 {vdd}
vq5 q5 0 0
vqb5 qb5 0 {vdd}
vq6 q6 0 0
vqb6 qb6 0 {vdd}
vq7 q7 0 0
vqb7 qb7 0 {vdd}
vq8 q8 0 0
vqb8 qb8 0 {vdd}
vq9 q9 0 0
vqb9 qb9 0 {vdd}
vq10 q10 0 0
vqb10 qb10 0 {vdd}
vq11 q11 0 0
vqb11 qb11 0 {vdd}
vq12 q12 0 0
vqb12 qb12 0 {vdd}
vq13 q13 0 0
vqb13 qb13 0 {vdd}
vq14 q14 0 0
vqb14 qb14 0 {vdd}
vq15 q15 0 0
vqb15 qb15 0 {vdd}
vq16 q16 0 0
vqb16 qb16 0 {vdd}
vq17 q17 0 0
vqb17 qb17 0 {vdd}
vq18 q18 0 0
vqb18 qb18 0 {vdd}
vq19 q19 0 0
vqb19 qb19 0 {vdd}
vq20 q20 0 0
vqb20 qb20 0 {vdd}

xdac vdd 0
+ tie tie tie q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 tie tie tie
+ tie tie tie qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15 qb16 qb17 qb18 qb19 qb20 tie tie tie
+ mute sleep pd boost iref outp outn ventap_dac

* next stage, 1 pF a side
xcp outp 0 cap_cmim w=25.8u l=25.8u
xcn outn 0 cap_cmim w=25.8u l=25.8u

* differential test current, out of outp and into outn
iinj outp outn dc 0 ac 0

* replica load, 300 uA into one side, for the differential load resistance
xrload vdd 0 0 rl_p rl_n ventap_load
itest rl_p 0 300u

* lone load resistor at 10 uA, to show that rppd makes noise
xrcheck rcheck 0 0 rppd w=1u l=5.8u b=0 m=1
icheck 0 rcheck dc 10u ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* every tap at 0, then each tap alone at 1
op
wrdata small_zeros.txt v(outp) v(outn) v(rl_p) v(rl_n) v(rcheck)
let rail = v(vdd)
set high = $&rail
foreach tap 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  alter vq$tap dc = $high
  alter vqb$tap dc = 0
  op
  wrdata small_tap$tap v(outp) v(outn)
  alter vq$tap dc = 0
  alter vqb$tap dc = $high
end

* gate line from the reference pin, all zeros
alter @iref[acmag] = 1
ac dec 10 1k 100meg
let line_re = real(v(xdac.vb))
let line_im = imag(v(xdac.vb))
let out_re = real(v(outp) - v(outn))
let out_im = imag(v(outp) - v(outn))
wrdata small_line.txt line_re line_im out_re out_im
alter @iref[acmag] = 0

* noise at all zeros, where the line's noise is a gain noise of full scale
noise v(outp, outn) iref dec 10 1k 1meg
setplot previous
wrdata small_noise_zeros.txt onoise_spectrum

noise v(rcheck) icheck lin 3 0.9meg 1.1meg
setplot previous
wrdata small_check.txt onoise_spectrum

* code 0
foreach tap 3 4 5 6 7 8 9 10 11
  alter vq$tap dc = $high
  alter vqb$tap dc = 0
end

* output pole
alter @iinj[acmag] = 1
ac dec 10 10k 1g
let pole_re = real(v(outp) - v(outn))
let pole_im = imag(v(outp) - v(outn))
wrdata small_pole.txt pole_re pole_im
alter @iinj[acmag] = 0

noise v(outp, outn) iref dec 10 1k 1meg
setplot previous
wrdata small_noise_balanced.txt onoise_spectrum
.endc
.end
