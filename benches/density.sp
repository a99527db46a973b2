gain against transition density: drivers, bias, array and loads without the delay line
* tap k plays bit n-k of a repeating stream, ones bits high of every length,
* with its transitions on the clock edges, so the drivers see what the delay
* line would give them; each run starts from the static state of its
* stream's first bit, with the gate line where the static state puts it;
* invert=1 plays every stream's complement
* the post script averages the output over whole windows of eight clocks,
* from half a clock in, and extrapolates the line's settling at the nonzero
* level; at zero level the output hardly follows the line, so those runs are
* half as long

.include cells/ventap.spice

.param period=3.90625n edge=50p maxstep=300p clocks=64
.param ones=3 length=4 invert=0
.csparam maxstep={maxstep}
.csparam stop={(clocks+0.75)*period}
.csparam ones={ones}
.csparam length={length}
.csparam period={period}
.csparam invert={invert}

* tap k's place in the stream at the start, its level there and its first transition
.func rest(k) {k - length*floor(k/length)}
.func pos(k) {rest(length - rest(k))}
.func high(k) {pos(k) < ones ? 1 : 0}
.func level(k) {invert ? 1 - high(k) : high(k)}
.func flip(k) {(high(k) ? ones - pos(k) : length - pos(k))*period - edge/2}
.func hold(k) {(high(k) ? length - ones : ones)*period - edge}

vdd vdd 0 {vdd}
iref 0 iref 10u

* sequencer held in its ready state
rpd 0 pd 100
rsleep 0 sleep 100
rmute 0 mute 100
rboost 0 boost 100
rtie 0 tie 100

vq3 q3 0 pulse({vdd*level(3)} {vdd*(1-level(3))} {flip(3)} {edge} {edge} {hold(3)} {length*period})
vqb3 qb3 0 pulse({vdd*(1-level(3))} {vdd*level(3)} {flip(3)} {edge} {edge} {hold(3)} {length*period})
vq4 q4 0 pulse({vdd*level(4)} {vdd*(1-level(4))} {flip(4)} {edge} {edge} {hold(4)} {length*period})
vqb4 qb4 0 pulse({vdd*(1-level(4))} {vdd*level(4)} {flip(4)} {edge} {edge} {hold(4)} {length*period})
vq5 q5 0 pulse({vdd*level(5)} {vdd*(1-level(5))} {flip(5)} {edge} {edge} {hold(5)} {length*period})
vqb5 qb5 0 pulse({vdd*(1-level(5))} {vdd*level(5)} {flip(5)} {edge} {edge} {hold(5)} {length*period})
vq6 q6 0 pulse({vdd*level(6)} {vdd*(1-level(6))} {flip(6)} {edge} {edge} {hold(6)} {length*period})
vqb6 qb6 0 pulse({vdd*(1-level(6))} {vdd*level(6)} {flip(6)} {edge} {edge} {hold(6)} {length*period})
vq7 q7 0 pulse({vdd*level(7)} {vdd*(1-level(7))} {flip(7)} {edge} {edge} {hold(7)} {length*period})
vqb7 qb7 0 pulse({vdd*(1-level(7))} {vdd*level(7)} {flip(7)} {edge} {edge} {hold(7)} {length*period})
vq8 q8 0 pulse({vdd*level(8)} {vdd*(1-level(8))} {flip(8)} {edge} {edge} {hold(8)} {length*period})
vqb8 qb8 0 pulse({vdd*(1-level(8))} {vdd*level(8)} {flip(8)} {edge} {edge} {hold(8)} {length*period})
vq9 q9 0 pulse({vdd*level(9)} {vdd*(1-level(9))} {flip(9)} {edge} {edge} {hold(9)} {length*period})
vqb9 qb9 0 pulse({vdd*(1-level(9))} {vdd*level(9)} {flip(9)} {edge} {edge} {hold(9)} {length*period})
vq10 q10 0 pulse({vdd*level(10)} {vdd*(1-level(10))} {flip(10)} {edge} {edge} {hold(10)} {length*period})
vqb10 qb10 0 pulse({vdd*(1-level(10))} {vdd*level(10)} {flip(10)} {edge} {edge} {hold(10)} {length*period})
vq11 q11 0 pulse({vdd*level(11)} {vdd*(1-level(11))} {flip(11)} {edge} {edge} {hold(11)} {length*period})
vqb11 qb11 0 pulse({vdd*(1-level(11))} {vdd*level(11)} {flip(11)} {edge} {edge} {hold(11)} {length*period})
vq12 q12 0 pulse({vdd*level(12)} {vdd*(1-level(12))} {flip(12)} {edge} {edge} {hold(12)} {length*period})
vqb12 qb12 0 pulse({vdd*(1-level(12))} {vdd*level(12)} {flip(12)} {edge} {edge} {hold(12)} {length*period})
vq13 q13 0 pulse({vdd*level(13)} {vdd*(1-level(13))} {flip(13)} {edge} {edge} {hold(13)} {length*period})
vqb13 qb13 0 pulse({vdd*(1-level(13))} {vdd*level(13)} {flip(13)} {edge} {edge} {hold(13)} {length*period})
vq14 q14 0 pulse({vdd*level(14)} {vdd*(1-level(14))} {flip(14)} {edge} {edge} {hold(14)} {length*period})
vqb14 qb14 0 pulse({vdd*(1-level(14))} {vdd*level(14)} {flip(14)} {edge} {edge} {hold(14)} {length*period})
vq15 q15 0 pulse({vdd*level(15)} {vdd*(1-level(15))} {flip(15)} {edge} {edge} {hold(15)} {length*period})
vqb15 qb15 0 pulse({vdd*(1-level(15))} {vdd*level(15)} {flip(15)} {edge} {edge} {hold(15)} {length*period})
vq16 q16 0 pulse({vdd*level(16)} {vdd*(1-level(16))} {flip(16)} {edge} {edge} {hold(16)} {length*period})
vqb16 qb16 0 pulse({vdd*(1-level(16))} {vdd*level(16)} {flip(16)} {edge} {edge} {hold(16)} {length*period})
vq17 q17 0 pulse({vdd*level(17)} {vdd*(1-level(17))} {flip(17)} {edge} {edge} {hold(17)} {length*period})
vqb17 qb17 0 pulse({vdd*(1-level(17))} {vdd*level(17)} {flip(17)} {edge} {edge} {hold(17)} {length*period})
vq18 q18 0 pulse({vdd*level(18)} {vdd*(1-level(18))} {flip(18)} {edge} {edge} {hold(18)} {length*period})
vqb18 qb18 0 pulse({vdd*(1-level(18))} {vdd*level(18)} {flip(18)} {edge} {edge} {hold(18)} {length*period})
vq19 q19 0 pulse({vdd*level(19)} {vdd*(1-level(19))} {flip(19)} {edge} {edge} {hold(19)} {length*period})
vqb19 qb19 0 pulse({vdd*(1-level(19))} {vdd*level(19)} {flip(19)} {edge} {edge} {hold(19)} {length*period})
vq20 q20 0 pulse({vdd*level(20)} {vdd*(1-level(20))} {flip(20)} {edge} {edge} {hold(20)} {length*period})
vqb20 qb20 0 pulse({vdd*(1-level(20))} {vdd*level(20)} {flip(20)} {edge} {edge} {hold(20)} {length*period})

xdac vdd 0
+ tie tie tie q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 tie tie tie
+ tie tie tie qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15 qb16 qb17 qb18 qb19 qb20 tie tie tie
+ mute sleep pd boost iref outp outn ventap_dac

xcp outp 0 cap_cmim w=25.8u l=25.8u
xcn outn 0 cap_cmim w=25.8u l=25.8u

* replica load, 300 uA into one side, for the differential load resistance
xrload vdd 0 0 rl_p rl_n ventap_load
itest rl_p 0 300u

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(rl_p) v(rl_n) v(xdac.vb)

* dense, 1110
tran 10p $&stop 0 $&maxstep
wrdata density_dense.txt v(outp) v(outn) v(rl_p) v(rl_n) v(xdac.vb)
echo "ones $&ones" > density_dense_stream.txt
echo "length $&length" >> density_dense_stream.txt
echo "period $&period" >> density_dense_stream.txt
echo "stop $&stop" >> density_dense_stream.txt
echo "invert $&invert" >> density_dense_stream.txt
destroy all

* sparse, 11111100
alterparam ones=6
alterparam length=8
reset
tran 10p $&stop 0 $&maxstep
wrdata density_sparse.txt v(outp) v(outn) v(rl_p) v(rl_n) v(xdac.vb)
echo "ones $&ones" > density_sparse_stream.txt
echo "length $&length" >> density_sparse_stream.txt
echo "period $&period" >> density_sparse_stream.txt
echo "stop $&stop" >> density_sparse_stream.txt
echo "invert $&invert" >> density_sparse_stream.txt
destroy all

* dense_zero, 1100
alterparam ones=2
alterparam length=4
alterparam clocks=32
reset
tran 10p $&stop 0 $&maxstep
wrdata density_dense_zero.txt v(outp) v(outn) v(rl_p) v(rl_n) v(xdac.vb)
echo "ones $&ones" > density_dense_zero_stream.txt
echo "length $&length" >> density_dense_zero_stream.txt
echo "period $&period" >> density_dense_zero_stream.txt
echo "stop $&stop" >> density_dense_zero_stream.txt
echo "invert $&invert" >> density_dense_zero_stream.txt
destroy all

* sparse_zero, 11110000
alterparam ones=4
alterparam length=8
reset
tran 10p $&stop 0 $&maxstep
wrdata density_sparse_zero.txt v(outp) v(outn) v(rl_p) v(rl_n) v(xdac.vb)
echo "ones $&ones" > density_sparse_zero_stream.txt
echo "length $&length" >> density_sparse_zero_stream.txt
echo "period $&period" >> density_sparse_zero_stream.txt
echo "stop $&stop" >> density_sparse_zero_stream.txt
echo "invert $&invert" >> density_sparse_zero_stream.txt
destroy all
rusage time
.endc
.end
