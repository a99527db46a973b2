tap currents of the drivers, array, bias and loads at static operating points
* 25 operating points: every tap at 0, then each tap alone at 1

.include cells/ventap.spice

vdd vdd 0 {vdd}
iref 0 iref 10u
rpd 0 pd 100
rmute 0 mute 100
rboost 0 boost 100

* tap data from the bench through 100 ohm
vq0 q0_src 0 0
rq0 q0_src q0 100
vqb0 qb0_src 0 {vdd}
rqb0 qb0_src qb0 100
vq1 q1_src 0 0
rq1 q1_src q1 100
vqb1 qb1_src 0 {vdd}
rqb1 qb1_src qb1 100
vq2 q2_src 0 0
rq2 q2_src q2 100
vqb2 qb2_src 0 {vdd}
rqb2 qb2_src qb2 100
vq3 q3_src 0 0
rq3 q3_src q3 100
vqb3 qb3_src 0 {vdd}
rqb3 qb3_src qb3 100
vq4 q4_src 0 0
rq4 q4_src q4 100
vqb4 qb4_src 0 {vdd}
rqb4 qb4_src qb4 100
vq5 q5_src 0 0
rq5 q5_src q5 100
vqb5 qb5_src 0 {vdd}
rqb5 qb5_src qb5 100
vq6 q6_src 0 0
rq6 q6_src q6 100
vqb6 qb6_src 0 {vdd}
rqb6 qb6_src qb6 100
vq7 q7_src 0 0
rq7 q7_src q7 100
vqb7 qb7_src 0 {vdd}
rqb7 qb7_src qb7 100
vq8 q8_src 0 0
rq8 q8_src q8 100
vqb8 qb8_src 0 {vdd}
rqb8 qb8_src qb8 100
vq9 q9_src 0 0
rq9 q9_src q9 100
vqb9 qb9_src 0 {vdd}
rqb9 qb9_src qb9 100
vq10 q10_src 0 0
rq10 q10_src q10 100
vqb10 qb10_src 0 {vdd}
rqb10 qb10_src qb10 100
vq11 q11_src 0 0
rq11 q11_src q11 100
vqb11 qb11_src 0 {vdd}
rqb11 qb11_src qb11 100
vq12 q12_src 0 0
rq12 q12_src q12 100
vqb12 qb12_src 0 {vdd}
rqb12 qb12_src qb12 100
vq13 q13_src 0 0
rq13 q13_src q13 100
vqb13 qb13_src 0 {vdd}
rqb13 qb13_src qb13 100
vq14 q14_src 0 0
rq14 q14_src q14 100
vqb14 qb14_src 0 {vdd}
rqb14 qb14_src qb14 100
vq15 q15_src 0 0
rq15 q15_src q15 100
vqb15 qb15_src 0 {vdd}
rqb15 qb15_src qb15 100
vq16 q16_src 0 0
rq16 q16_src q16 100
vqb16 qb16_src 0 {vdd}
rqb16 qb16_src qb16 100
vq17 q17_src 0 0
rq17 q17_src q17 100
vqb17 qb17_src 0 {vdd}
rqb17 qb17_src qb17 100
vq18 q18_src 0 0
rq18 q18_src q18 100
vqb18 qb18_src 0 {vdd}
rqb18 qb18_src qb18 100
vq19 q19_src 0 0
rq19 q19_src q19 100
vqb19 qb19_src 0 {vdd}
rqb19 qb19_src qb19 100
vq20 q20_src 0 0
rq20 q20_src q20 100
vqb20 qb20_src 0 {vdd}
rqb20 qb20_src qb20 100
vq21 q21_src 0 0
rq21 q21_src q21 100
vqb21 qb21_src 0 {vdd}
rqb21 qb21_src qb21 100
vq22 q22_src 0 0
rq22 q22_src q22 100
vqb22 qb22_src 0 {vdd}
rqb22 qb22_src qb22 100
vq23 q23_src 0 0
rq23 q23_src q23 100
vqb23 qb23_src 0 {vdd}
rqb23 qb23_src qb23 100

xdac vdd 0
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15 qb16 qb17 qb18 qb19 qb20 qb21 qb22 qb23
+ mute pd boost iref outp outn ventap_dac

xcp outp 0 cap_cmim w=25.8u l=25.8u
xcn outn 0 cap_cmim w=25.8u l=25.8u

.control
save v(outp) v(outn) v(vdd)
op
let level = v(vdd)
set high = "$&level"
let step = v(outp) - v(outn)
echo "zeros $&step" > taps.txt
foreach tap 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23
  alter vq$tap dc = $high
  alter vqb$tap dc = 0
  op
  let step = v(outp) - v(outn)
  echo "tap$tap $&step" >> taps.txt
  alter vq$tap dc = 0
  alter vqb$tap dc = $high
end
.endc
.end
