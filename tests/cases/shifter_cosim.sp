Lynx-rail shifter co-simulation through d_cosim and Verilator

* The d_cosim model (shifter_logic) is given on the ngspice command line in a
* second input file, so this deck carries no path to the shared object.

.param supply=1.8

* SHIFTER WITH BRIDGES
.subckt shifter_digital clk rst_n freeze low high ceil floor bottom
+ d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 moved supply=1.8
abridge_in [bottom floor ceil high low freeze rst_n clk]
+ [bottom_d floor_d ceil_d high_d low_d freeze_d rst_n_d clk_d] shifter_adc
* d_cosim maps the first element of a vector to its most significant bit, so the
* output vector {moved, code[15:0]} starts with moved.
ashifter [bottom_d floor_d ceil_d high_d low_d freeze_d rst_n_d clk_d]
+ [moved_d c16 c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1] shifter_logic
abridge_out [moved_d c16 c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1]
+ [moved d16 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1] shifter_dac
.model shifter_adc adc_bridge in_low={supply/2} in_high={supply/2} rise_delay=50p fall_delay=50p
.model shifter_dac dac_bridge out_low=0 out_high={supply} out_undef={supply/2} t_rise=100p t_fall=100p
.ends

xshifter clk rst_n freeze low high ceil floor bottom
+ d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 moved shifter_digital supply={supply}

* CLOCK AND RESET
* Each reset falls 1 ns after a clock edge, so the sample 4 ns later shows an
* asynchronous clear before the next edge can clock one in.
vthreshold threshold 0 {supply/2}
vclk clk 0 pulse(0 {supply} 5n 100p 100p 4.9n 10n)
vrst_n rst_n 0 pwl(
+ 0 0 20n 0 20.1n {supply} 3736n {supply}
+ 3736.1n 0 3750n 0 3750.1n {supply} 3806n {supply}
+ 3806.1n 0 3820n 0 3820.1n {supply})

* REQUESTS
* Each input changes at a multiple of 10 ns, half a period before the clock edge.
* From 5600 ns the requests space single moves for the moved window: adds at edges 560
* and 571, removes at 600 and 607, an add at 640 followed by a freeze over edges 641 to
* 680 with low and then high asserted, an add at 700 and a remove on high with bottom at 709.
* From 7500 ns each add is followed by a remove request inside its hold-off: high with floor
* (held until edge 767), floor alone (held until 807, then paced), high with bottom alone
* (through at 854), and floor with bottom but without high (held until 897).
* Wherever bottom is asserted with floor, as the flags do at the clamp, it is also the
* override of the earlier sequences. The removes on high with bottom at 709 and 854 take
* back an add, so ceil joins low for the adds at 750 and 880 that come inside the longer
* hold-off after them.
* From 9700 ns an add at 970 is taken back by high with bottom at 974, high alone removes
* at 990, and low alone from 1000 waits out the longer hold-off until 1103. A remove on
* high alone at 1130 is no take-back, so low alone from 1135 adds at 1147. An add taken
* back at 1155 is followed by low with ceil at 1160, which adds at once.
vlow low 0 pwl(
+ 0 0 50n 0 50.1n {supply} 710n {supply}
+ 710.1n 0 920n 0 920.1n {supply} 970n {supply}
+ 970.1n 0 980n 0 980.1n {supply} 1020n {supply}
+ 1020.1n 0 1160n 0 1160.1n {supply} 1200n {supply}
+ 1200.1n 0 1220n 0 1220.1n {supply} 1310n {supply}
+ 1310.1n 0 2690n 0 2690.1n {supply} 2880n {supply}
+ 2880.1n 0 3740n 0 3740.1n {supply} 3800n {supply}
+ 3800.1n 0 4100n 0 4100.1n {supply} 4420n {supply}
+ 4420.1n 0 4660n 0 4660.1n {supply} 4880n {supply}
+ 4880.1n 0 5210n 0 5210.1n {supply} 5450n {supply}
+ 5450.1n 0 5600n 0 5600.1n {supply} 5610n {supply}
+ 5610.1n 0 5710n 0 5710.1n {supply} 5720n {supply}
+ 5720.1n 0 6400n 0 6400.1n {supply} 6600n {supply}
+ 6600.1n 0 7000n 0 7000.1n {supply} 7010n {supply}
+ 7010.1n 0 7500n 0 7500.1n {supply} 7510n {supply}
+ 7510.1n 0 7900n 0 7900.1n {supply} 7910n {supply}
+ 7910.1n 0 8500n 0 8500.1n {supply} 8510n {supply}
+ 8510.1n 0 8800n 0 8800.1n {supply} 8810n {supply}
+ 8810.1n 0 9700n 0 9700.1n {supply} 9710n {supply}
+ 9710.1n 0 10000n 0 10000.1n {supply} 11040n {supply}
+ 11040.1n 0 11350n 0 11350.1n {supply} 11480n {supply}
+ 11480.1n 0 11600n 0 11600.1n {supply} 11610n {supply}
+ 11610.1n 0)
vhigh high 0 pwl(
+ 0 0 710n 0 710.1n {supply} 880n {supply}
+ 880.1n 0 1160n 0 1160.1n {supply} 1200n {supply}
+ 1200.1n 0 1310n 0 1310.1n {supply} 2060n {supply}
+ 2060.1n 0 3530n 0 3530.1n {supply} 3590n {supply}
+ 3590.1n 0 4420n 0 4420.1n {supply} 4660n {supply}
+ 4660.1n 0 5210n 0 5210.1n {supply} 5410n {supply}
+ 5410.1n 0 6000n 0 6000.1n {supply} 6010n {supply}
+ 6010.1n 0 6070n 0 6070.1n {supply} 6080n {supply}
+ 6080.1n 0 6600n 0 6600.1n {supply} 6820n {supply}
+ 6820.1n 0 7090n 0 7090.1n {supply} 7100n {supply}
+ 7100.1n 0 7520n 0 7520.1n {supply} 7680n {supply}
+ 7680.1n 0 8540n 0 8540.1n {supply} 8550n {supply}
+ 8550.1n 0 9740n 0 9740.1n {supply} 9750n {supply}
+ 9750.1n 0 9900n 0 9900.1n {supply} 9910n {supply}
+ 9910.1n 0 11300n 0 11300.1n {supply} 11310n {supply}
+ 11310.1n 0 11550n 0 11550.1n {supply} 11560n {supply}
+ 11560.1n 0)
vceil ceil 0 pwl(
+ 0 0 980n 0 980.1n {supply} 1020n {supply}
+ 1020.1n 0 2200n 0 2200.1n {supply} 3040n {supply}
+ 3040.1n 0 3810n 0 3810.1n {supply} 4020n {supply}
+ 4020.1n 0 4420n 0 4420.1n {supply} 4660n {supply}
+ 4660.1n 0 5010n 0 5010.1n {supply} 5310n {supply}
+ 5310.1n 0 7500n 0 7500.1n {supply} 7510n {supply}
+ 7510.1n 0 8800n 0 8800.1n {supply} 8810n {supply}
+ 8810.1n 0 11600n 0 11600.1n {supply} 11610n {supply}
+ 11610.1n 0)
vfloor floor 0 pwl(
+ 0 0 750n 0 750.1n {supply} 880n {supply}
+ 880.1n 0 3200n 0 3200.1n {supply} 3730n {supply}
+ 3730.1n 0 4100n 0 4100.1n {supply} 4420n {supply}
+ 4420.1n 0 4660n 0 4660.1n {supply} 4880n {supply}
+ 4880.1n 0 5010n 0 5010.1n {supply} 5210n {supply}
+ 5210.1n 0 5310n 0 5310.1n {supply} 5410n {supply}
+ 5410.1n 0 7090n 0 7090.1n {supply} 7100n {supply}
+ 7100.1n 0 7520n 0 7520.1n {supply} 7680n {supply}
+ 7680.1n 0 7920n 0 7920.1n {supply} 8240n {supply}
+ 8240.1n 0 8820n 0 8820.1n {supply} 8980n {supply}
+ 8980.1n 0)
vbottom bottom 0 pwl(
+ 0 0 750n 0 750.1n {supply} 880n {supply}
+ 880.1n 0 7090n 0 7090.1n {supply} 7100n {supply}
+ 7100.1n 0 8540n 0 8540.1n {supply} 8550n {supply}
+ 8550.1n 0 8820n 0 8820.1n {supply} 8980n {supply}
+ 8980.1n 0 9740n 0 9740.1n {supply} 9750n {supply}
+ 9750.1n 0 11550n 0 11550.1n {supply} 11560n {supply}
+ 11560.1n 0)
vfreeze freeze 0 pwl(
+ 0 0 1220n 0 1220.1n {supply} 1270n {supply}
+ 1270.1n 0 6410n 0 6410.1n {supply} 6810n {supply}
+ 6810.1n 0)

.option noinit

.control
set num_threads=1
tran 10n 12000n

* CODE AND MOVED SAMPLES
* linearize samples every 10 ns, half a period after each edge, where the code is settled.
let code = (v(d1) gt v(threshold))
let weight = 1
let segment = 2
while segment <= 16
  let weight = 2*weight
  let code = code + weight*(v(d$&segment) gt v(threshold))
  let segment = segment + 1
end
* The vector moved holds the node's voltage, so the flag gets a name of its own.
let window = v(moved) gt v(threshold)
linearize code window
let sample = 0
while sample < length(code)
  let value = code[sample]
  let flag = window[sample]
  echo "sample $&sample code $&value moved $&flag"
  let sample = sample + 1
end
rusage time
.endc

.end
