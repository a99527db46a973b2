tap currents of the drivers, array, bias and loads at static operating points
* 25 states of 4 us: every tap at 0, then each tap alone at 1, each read at
* its end, about 40 gate-line time constants after the switch edges kick the
* line. Only the settled end of a state is read, so the truncation error
* tolerance is loosened to 100 and the step limit is the state itself, which
* lets the step grow fast after each edge. Against states of 0.4 us with a
* 100 ns step limit this moved the stopband by 0.003 to 0.006 dB and took 57%
* of the CPU (seeds 1 to 4 at tt). trtol=100 with 10 ns edges stopped on a
* timestep too small, so the post script checks that the run reached its stop.
* Edges are 2 ns because with 1 ns seed 12 stopped on a timestep too small at
* 36 us once the replica's gate was held to the line while unmuted; with 2 ns
* every seed ran and the worst stopband stayed 39.78 dB

.include cells/ventap.spice

.option trtol=100

.param state=4u edge=2n
.csparam state={state}
.csparam stop={25*state}

vdd vdd 0 {vdd}
iref 0 iref 10u
rpd 0 pd 100
rsleep 0 sleep 100
rmute 0 mute 100
rboost 0 boost 100

* tap data from the bench through 100 ohm, 1 ns edges
vq0 q0_src 0 pwl(0 0 {1*state} 0 {1*state+edge} {vdd} {2*state} {vdd} {2*state+edge} 0)
rq0 q0_src q0 100
vqb0 qb0_src 0 pwl(0 {vdd} {1*state} {vdd} {1*state+edge} 0 {2*state} 0 {2*state+edge} {vdd})
rqb0 qb0_src qb0 100
vq1 q1_src 0 pwl(0 0 {2*state} 0 {2*state+edge} {vdd} {3*state} {vdd} {3*state+edge} 0)
rq1 q1_src q1 100
vqb1 qb1_src 0 pwl(0 {vdd} {2*state} {vdd} {2*state+edge} 0 {3*state} 0 {3*state+edge} {vdd})
rqb1 qb1_src qb1 100
vq2 q2_src 0 pwl(0 0 {3*state} 0 {3*state+edge} {vdd} {4*state} {vdd} {4*state+edge} 0)
rq2 q2_src q2 100
vqb2 qb2_src 0 pwl(0 {vdd} {3*state} {vdd} {3*state+edge} 0 {4*state} 0 {4*state+edge} {vdd})
rqb2 qb2_src qb2 100
vq3 q3_src 0 pwl(0 0 {4*state} 0 {4*state+edge} {vdd} {5*state} {vdd} {5*state+edge} 0)
rq3 q3_src q3 100
vqb3 qb3_src 0 pwl(0 {vdd} {4*state} {vdd} {4*state+edge} 0 {5*state} 0 {5*state+edge} {vdd})
rqb3 qb3_src qb3 100
vq4 q4_src 0 pwl(0 0 {5*state} 0 {5*state+edge} {vdd} {6*state} {vdd} {6*state+edge} 0)
rq4 q4_src q4 100
vqb4 qb4_src 0 pwl(0 {vdd} {5*state} {vdd} {5*state+edge} 0 {6*state} 0 {6*state+edge} {vdd})
rqb4 qb4_src qb4 100
vq5 q5_src 0 pwl(0 0 {6*state} 0 {6*state+edge} {vdd} {7*state} {vdd} {7*state+edge} 0)
rq5 q5_src q5 100
vqb5 qb5_src 0 pwl(0 {vdd} {6*state} {vdd} {6*state+edge} 0 {7*state} 0 {7*state+edge} {vdd})
rqb5 qb5_src qb5 100
vq6 q6_src 0 pwl(0 0 {7*state} 0 {7*state+edge} {vdd} {8*state} {vdd} {8*state+edge} 0)
rq6 q6_src q6 100
vqb6 qb6_src 0 pwl(0 {vdd} {7*state} {vdd} {7*state+edge} 0 {8*state} 0 {8*state+edge} {vdd})
rqb6 qb6_src qb6 100
vq7 q7_src 0 pwl(0 0 {8*state} 0 {8*state+edge} {vdd} {9*state} {vdd} {9*state+edge} 0)
rq7 q7_src q7 100
vqb7 qb7_src 0 pwl(0 {vdd} {8*state} {vdd} {8*state+edge} 0 {9*state} 0 {9*state+edge} {vdd})
rqb7 qb7_src qb7 100
vq8 q8_src 0 pwl(0 0 {9*state} 0 {9*state+edge} {vdd} {10*state} {vdd} {10*state+edge} 0)
rq8 q8_src q8 100
vqb8 qb8_src 0 pwl(0 {vdd} {9*state} {vdd} {9*state+edge} 0 {10*state} 0 {10*state+edge} {vdd})
rqb8 qb8_src qb8 100
vq9 q9_src 0 pwl(0 0 {10*state} 0 {10*state+edge} {vdd} {11*state} {vdd} {11*state+edge} 0)
rq9 q9_src q9 100
vqb9 qb9_src 0 pwl(0 {vdd} {10*state} {vdd} {10*state+edge} 0 {11*state} 0 {11*state+edge} {vdd})
rqb9 qb9_src qb9 100
vq10 q10_src 0 pwl(0 0 {11*state} 0 {11*state+edge} {vdd} {12*state} {vdd} {12*state+edge} 0)
rq10 q10_src q10 100
vqb10 qb10_src 0 pwl(0 {vdd} {11*state} {vdd} {11*state+edge} 0 {12*state} 0 {12*state+edge} {vdd})
rqb10 qb10_src qb10 100
vq11 q11_src 0 pwl(0 0 {12*state} 0 {12*state+edge} {vdd} {13*state} {vdd} {13*state+edge} 0)
rq11 q11_src q11 100
vqb11 qb11_src 0 pwl(0 {vdd} {12*state} {vdd} {12*state+edge} 0 {13*state} 0 {13*state+edge} {vdd})
rqb11 qb11_src qb11 100
vq12 q12_src 0 pwl(0 0 {13*state} 0 {13*state+edge} {vdd} {14*state} {vdd} {14*state+edge} 0)
rq12 q12_src q12 100
vqb12 qb12_src 0 pwl(0 {vdd} {13*state} {vdd} {13*state+edge} 0 {14*state} 0 {14*state+edge} {vdd})
rqb12 qb12_src qb12 100
vq13 q13_src 0 pwl(0 0 {14*state} 0 {14*state+edge} {vdd} {15*state} {vdd} {15*state+edge} 0)
rq13 q13_src q13 100
vqb13 qb13_src 0 pwl(0 {vdd} {14*state} {vdd} {14*state+edge} 0 {15*state} 0 {15*state+edge} {vdd})
rqb13 qb13_src qb13 100
vq14 q14_src 0 pwl(0 0 {15*state} 0 {15*state+edge} {vdd} {16*state} {vdd} {16*state+edge} 0)
rq14 q14_src q14 100
vqb14 qb14_src 0 pwl(0 {vdd} {15*state} {vdd} {15*state+edge} 0 {16*state} 0 {16*state+edge} {vdd})
rqb14 qb14_src qb14 100
vq15 q15_src 0 pwl(0 0 {16*state} 0 {16*state+edge} {vdd} {17*state} {vdd} {17*state+edge} 0)
rq15 q15_src q15 100
vqb15 qb15_src 0 pwl(0 {vdd} {16*state} {vdd} {16*state+edge} 0 {17*state} 0 {17*state+edge} {vdd})
rqb15 qb15_src qb15 100
vq16 q16_src 0 pwl(0 0 {17*state} 0 {17*state+edge} {vdd} {18*state} {vdd} {18*state+edge} 0)
rq16 q16_src q16 100
vqb16 qb16_src 0 pwl(0 {vdd} {17*state} {vdd} {17*state+edge} 0 {18*state} 0 {18*state+edge} {vdd})
rqb16 qb16_src qb16 100
vq17 q17_src 0 pwl(0 0 {18*state} 0 {18*state+edge} {vdd} {19*state} {vdd} {19*state+edge} 0)
rq17 q17_src q17 100
vqb17 qb17_src 0 pwl(0 {vdd} {18*state} {vdd} {18*state+edge} 0 {19*state} 0 {19*state+edge} {vdd})
rqb17 qb17_src qb17 100
vq18 q18_src 0 pwl(0 0 {19*state} 0 {19*state+edge} {vdd} {20*state} {vdd} {20*state+edge} 0)
rq18 q18_src q18 100
vqb18 qb18_src 0 pwl(0 {vdd} {19*state} {vdd} {19*state+edge} 0 {20*state} 0 {20*state+edge} {vdd})
rqb18 qb18_src qb18 100
vq19 q19_src 0 pwl(0 0 {20*state} 0 {20*state+edge} {vdd} {21*state} {vdd} {21*state+edge} 0)
rq19 q19_src q19 100
vqb19 qb19_src 0 pwl(0 {vdd} {20*state} {vdd} {20*state+edge} 0 {21*state} 0 {21*state+edge} {vdd})
rqb19 qb19_src qb19 100
vq20 q20_src 0 pwl(0 0 {21*state} 0 {21*state+edge} {vdd} {22*state} {vdd} {22*state+edge} 0)
rq20 q20_src q20 100
vqb20 qb20_src 0 pwl(0 {vdd} {21*state} {vdd} {21*state+edge} 0 {22*state} 0 {22*state+edge} {vdd})
rqb20 qb20_src qb20 100
vq21 q21_src 0 pwl(0 0 {22*state} 0 {22*state+edge} {vdd} {23*state} {vdd} {23*state+edge} 0)
rq21 q21_src q21 100
vqb21 qb21_src 0 pwl(0 {vdd} {22*state} {vdd} {22*state+edge} 0 {23*state} 0 {23*state+edge} {vdd})
rqb21 qb21_src qb21 100
vq22 q22_src 0 pwl(0 0 {23*state} 0 {23*state+edge} {vdd} {24*state} {vdd} {24*state+edge} 0)
rq22 q22_src q22 100
vqb22 qb22_src 0 pwl(0 {vdd} {23*state} {vdd} {23*state+edge} 0 {24*state} 0 {24*state+edge} {vdd})
rqb22 qb22_src qb22 100
vq23 q23_src 0 pwl(0 0 {24*state} 0 {24*state+edge} {vdd} {25*state} {vdd} {25*state+edge} 0)
rq23 q23_src q23 100
vqb23 qb23_src 0 pwl(0 {vdd} {24*state} {vdd} {24*state+edge} 0 {25*state} 0 {25*state+edge} {vdd})
rqb23 qb23_src qb23 100

xdac vdd 0
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15 qb16 qb17 qb18 qb19 qb20 qb21 qb22 qb23
+ mute sleep pd boost iref outp outn ventap_dac

xcp outp 0 cap_cmim w=25.8u l=25.8u
xcn outn 0 cap_cmim w=25.8u l=25.8u

.control
save v(outp) v(outn)
tran 1u $&stop 0 $&state
let step = v(outp) - v(outn)
let read_at = state - 1n
meas tran level find step at=$&read_at
echo "zeros $&level" > taps.txt
foreach tap 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23
  let read_at = ($tap + 2)*state - 1n
  meas tran level find step at=$&read_at
  echo "tap$tap $&level" >> taps.txt
end

* a transient that stops early leaves the last measure's value behind
let reached = time[length(time) - 1]
echo "reached $&reached" >> taps.txt
echo "stop $&stop" >> taps.txt
.endc
.end
