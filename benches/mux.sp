mux: leakage into the taps with the mux open, and the fb and rail gates' resistance

xmux vout 0 atest fb_tap rail_tap isns sel0 sel1 hold test ldo_mux
vhold hold 0 0

* vout and the tester
vout vout 0 1.8
vatest atest 0 {atest_v}

* taps behind their dividers, and the sense output at its 20 kOhm
vfb fb 0 1.2
rtap fb fb_tap 200k
vrail rail 0 {rail_v}
rrail rail rail_tap 1meg
isense 0 isns 50u

* selects from the sequencer's buffers
vsel0 sel0 0 {sel0_v}
vsel1 sel1 0 {sel1_v}

.param atest_v = 2.1
.param rail_v = 1.1
.param sel0_v = 0
.param sel1_v = 0

.control
* mux open with ATEST at VOUT + 0.3 V
op
let fb_leak_na = 1e9 * (v(fb_tap) - 1.2) / 200e3
let rail_leak_na = 1e9 * (v(rail_tap) - 1.1) / 1e6
print fb_leak_na rail_leak_na

* fb gate on, 10 mV across it near 1.0 V
alterparam atest_v = 1.0
alterparam sel0_v = 1.8
reset
op
let fb_gate_kohm = 1e-3 * (v(fb_tap) - v(atest)) / ((1.2 - v(fb_tap)) / 200e3)
print fb_gate_kohm

* rail gate on
alterparam sel0_v = 0
alterparam sel1_v = 1.8
reset
op
let rail_gate_kohm = 1e-3 * (v(rail_tap) - v(atest)) / ((1.1 - v(rail_tap)) / 1e6)
print rail_gate_kohm
.endc

.end
