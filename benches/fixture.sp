* source impedances, tester and load around one alyservoldo

* KLU takes about 15% off Sparse's time here. ngspice cuts trtol to 1
* because of the sequencer's XSPICE bridges, and that stays: at the analog
* default of 7 the pump's phase latch flips twice within a few nanoseconds
* and the flying nodes show spikes of 0.5 V that a 0.2 ns step does not.
.options klu

* supply and reference
rsupply supply vin 0.1
cin vin 0 1u
vreference reference 0 1.2
rreference reference vref 10k

* logic from the chip's 1.8 V rail
vlogic logic 0 {vlogic}
vclock clock_drive 0 pulse(0 {vlogic} 100n 5n 5n 245n 500n)
rclock clock_drive clk 1k
ren en_drive en 1k
rstart start_drive tm_start 1k

* tm_count from the logic rail, 32 unless a bench alters it
.param tm_count = 32
vcount7 count7 0 {vlogic * (floor(tm_count / 128) - 2 * floor(tm_count / 256))}
vcount6 count6 0 {vlogic * (floor(tm_count / 64) - 2 * floor(tm_count / 128))}
vcount5 count5 0 {vlogic * (floor(tm_count / 32) - 2 * floor(tm_count / 64))}
vcount4 count4 0 {vlogic * (floor(tm_count / 16) - 2 * floor(tm_count / 32))}
vcount3 count3 0 {vlogic * (floor(tm_count / 8) - 2 * floor(tm_count / 16))}
vcount2 count2 0 {vlogic * (floor(tm_count / 4) - 2 * floor(tm_count / 8))}
vcount1 count1 0 {vlogic * (floor(tm_count / 2) - 2 * floor(tm_count / 4))}
vcount0 count0 0 {vlogic * (floor(tm_count / 1) - 2 * floor(tm_count / 2))}
rcount7 count7 tm_count7 1k
rcount6 count6 tm_count6 1k
rcount5 count5 tm_count5 1k
rcount4 count4 tm_count4 1k
rcount3 count3 tm_count3 1k
rcount2 count2 tm_count2 1k
rcount1 count1 tm_count1 1k
rcount0 count0 tm_count0 1k

* tester pin and logic load
catest atest 0 10p
cfail tm_fail 0 2p

* output capacitor and load, one ampere per volt of lset
cout vout esr 1u
resr esr 0 20m
gload vout 0 lset 0 1

xldo vin 0 vref vout en clk tm_start
+ tm_count7 tm_count6 tm_count5 tm_count4 tm_count3 tm_count2 tm_count1 tm_count0
+ atest tm_fail alyservoldo
