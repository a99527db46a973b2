idle rail current of the sequencer's gate netlist after ready, and of its clock gate alone
* copy a is the whole gate netlist, released after one period with the pins
* at 0, which the sequencer clamps to its least wake_cycles, so it is ready
* and has gated its clock about 93 periods later; copy b is the kit's clock-gate cell alone, disabled,
* as the stream bench now holds it. Each copy has its own rail source

.include build/ventap_seq_gates.spice

.param period=3.90625n edge=50p
.csparam record_start={104*period}
.csparam stop={136*period}
.csparam vdd_half={vdd/2}

vclk clk_src 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
rclk clk_src clk 100

vseq vdd_seq 0 {vdd}
vpdseq pd_seq_src 0 pwl(0 {vdd} {period} {vdd} {period+edge} 0)
rpdseq pd_seq_src pd_seq 100
rwc 0 wc 100
xseq clk pd_seq wc wc wc wc wc wc wc wc boost sleep mute ready vdd_seq 0 ventap_seq

vgate vdd_gate 0 {vdd}
rgate 0 gate 100
xclockgate gclk clk gate vdd_gate 0 sg13g2_lgcp_1
cgclk gclk 0 64f

.control
save i(vseq) i(vgate) v(ready)
tran 20p $&stop 0 300p
meas tran ready_at when v(ready)=$&vdd_half rise=1
meas tran iseq avg i(vseq) from=$&record_start to=$&stop
meas tran igate avg i(vgate) from=$&record_start to=$&stop
let ready_ns = 1e9*ready_at
let netlist_ua = -1e6*iseq
let clock_gate_ua = -1e6*igate
echo "ready_ns = $&ready_ns"
echo "netlist_ua = $&netlist_ua"
echo "clock_gate_ua = $&clock_gate_ua"
.endc
.end
