static transfer of the drivers, array, bias and loads at settled codes
* 14 operating points from all zeros to all ones, 16 units apart, with both
* tap sets of 96 units; each state's row of the table holds taps 3 to 20

.include cells/ventap.spice

.csparam vdd={vdd}

vdd vdd 0 {vdd}
iref 0 iref 10u

* awake and unmuted
rpd 0 pd 100
rsleep 0 sleep 100
rmute 0 mute 100
rboost 0 boost 100

vq3 q3 0 dc 0
vqb3 qb3 0 dc {vdd}
vq4 q4 0 dc 0
vqb4 qb4 0 dc {vdd}
vq5 q5 0 dc 0
vqb5 qb5 0 dc {vdd}
vq6 q6 0 dc 0
vqb6 qb6 0 dc {vdd}
vq7 q7 0 dc 0
vqb7 qb7 0 dc {vdd}
vq8 q8 0 dc 0
vqb8 qb8 0 dc {vdd}
vq9 q9 0 dc 0
vqb9 qb9 0 dc {vdd}
vq10 q10 0 dc 0
vqb10 qb10 0 dc {vdd}
vq11 q11 0 dc 0
vqb11 qb11 0 dc {vdd}
vq12 q12 0 dc 0
vqb12 qb12 0 dc {vdd}
vq13 q13 0 dc 0
vqb13 qb13 0 dc {vdd}
vq14 q14 0 dc 0
vqb14 qb14 0 dc {vdd}
vq15 q15 0 dc 0
vqb15 qb15 0 dc {vdd}
vq16 q16 0 dc 0
vqb16 qb16 0 dc {vdd}
vq17 q17 0 dc 0
vqb17 qb17 0 dc {vdd}
vq18 q18 0 dc 0
vqb18 qb18 0 dc {vdd}
vq19 q19 0 dc 0
vqb19 qb19 0 dc {vdd}
vq20 q20 0 dc 0
vqb20 qb20 0 dc {vdd}

xdac vdd 0
+ 0 0 0 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 0 0 0
+ 0 0 0 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15 qb16 qb17 qb18 qb19 qb20 0 0 0
+ mute sleep pd boost iref outp outn ventap_dac

xcp outp 0 cap_cmim w=25.8u l=25.8u
xcn outn 0 cap_cmim w=25.8u l=25.8u

.control
compose table values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 0 0 0 1 0 0 0 0 0 0 0 0 0 0 0 0 1 0 0 0 1 0 0 0 1 0 0 0 0 0 0 0 0 0 0 0 0 1 0 0 0 1 1 0 0 0 0 0 0 0 0 0 0 1 0 0 0 0 0 1 1 1 0 0 0 0 0 0 0 0 1 0 0 0 0 0 1 1 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 1 0 1 1 1 1 0 0 0 0 0 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 1 1 1 1 0 1 1 1 1 1 0 0 0 0 1 1 1 1 1 1 1 1 1 0 1 1 1 1 1 0 0 0 1 1 1 1 1 1 1 1 1 1 1 0 1 1 1 0 0 1 1 1 1 1 1 1 1 1 0 1 1 1 0 1 1 1 0 1 1 1 1 1 1 1 1 1 1 0 1 1 1 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1
echo "" > transfer.txt
foreach state 0 1 2 3 4 5 6 7 8 9 10 11 12 13
  let label = 0
  foreach tap 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
    let index = 18*$state + $tap - 3
    let level = vdd*table[index]
    let inverse = vdd - level
    alter vq$tap dc = $&level
    alter vqb$tap dc = $&inverse
    let label = label + table[index]*2^($tap - 3)
  end
  op
  let out = v(outp) - v(outn)
  * the plot's name shows that this state had an operating point of its own
  echo "state$state $&label $&out $curplot" >> transfer.txt
end
.endc
.end
