Lynx-rail shifter co-simulation through d_cosim and Verilator

* The d_cosim model (shifter_logic) is given on the ngspice command line in a
* second input file, so this deck carries no path to the shared object.

.param supply=1.8

* SHIFTER WITH BRIDGES
.subckt shifter_digital clk rst_n freeze low high ceil floor
+ d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 supply=1.8
abridge_in [floor ceil high low freeze rst_n clk]
+ [floor_d ceil_d high_d low_d freeze_d rst_n_d clk_d] shifter_adc
* d_cosim maps the first element of a vector to its most significant bit
ashifter [floor_d ceil_d high_d low_d freeze_d rst_n_d clk_d]
+ [c16 c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1] shifter_logic
abridge_out [c16 c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1]
+ [d16 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1] shifter_dac
.model shifter_adc adc_bridge in_low={supply/2} in_high={supply/2} rise_delay=50p fall_delay=50p
.model shifter_dac dac_bridge out_low=0 out_high={supply} out_undef={supply/2} t_rise=100p t_fall=100p
.ends

xshifter clk rst_n freeze low high ceil floor
+ d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 shifter_digital supply={supply}

* CLOCK AND RESET
vthreshold threshold 0 {supply/2}
vclk clk 0 pulse(0 {supply} 5n 100p 100p 4.9n 10n)
vrst_n rst_n 0 pwl(0 0 20n 0 20.1n {supply} 3106n {supply} 3106.1n 0 3200n 0 3200.1n {supply})

* REQUESTS
* Each input changes at a multiple of 10 ns, half a period before the clock edge.
vlow low 0 pwl(
+ 0 0 50n 0 50.1n {supply} 250n {supply}
+ 250.1n 0 400n 0 400.1n {supply} 430n {supply}
+ 430.1n 0 440n 0 440.1n {supply} 460n {supply}
+ 460.1n 0 470n 0 470.1n {supply} 500n {supply}
+ 500.1n 0 510n 0 510.1n {supply} 560n {supply}
+ 560.1n 0 570n 0 570.1n {supply} 590n {supply}
+ 590.1n 0 1900n 0 1900.1n {supply} 1930n {supply}
+ 1930.1n 0 3120n 0 3120.1n {supply} 3190n {supply}
+ 3190.1n 0 3210n 0 3210.1n {supply} 3230n {supply}
+ 3230.1n 0)
vhigh high 0 pwl(
+ 0 0 260n 0 260.1n {supply} 310n {supply}
+ 310.1n 0 320n 0 320.1n {supply} 370n {supply}
+ 370.1n 0 470n 0 470.1n {supply} 500n {supply}
+ 500.1n 0 850n 0 850.1n {supply} 1110n {supply}
+ 1110.1n 0)
vceil ceil 0 pwl(
+ 0 0 440n 0 440.1n {supply} 460n {supply}
+ 460.1n 0 1400n 0 1400.1n {supply} 2160n {supply}
+ 2160.1n 0)
vfloor floor 0 pwl(
+ 0 0 320n 0 320.1n {supply} 370n {supply}
+ 370.1n 0 2500n 0 2500.1n {supply} 3010n {supply}
+ 3010.1n 0)
vfreeze freeze 0 pwl(
+ 0 0 510n 0 510.1n {supply} 560n {supply}
+ 560.1n 0)

.option noinit

.control
set num_threads=1
tran 10n 3320n

* CODE SAMPLES
* linearize samples every 10 ns, half a period after each edge, where the code is settled.
let code = (v(d1) gt v(threshold))
let weight = 1
let segment = 2
while segment <= 16
  let weight = 2*weight
  let code = code + weight*(v(d$&segment) gt v(threshold))
  let segment = segment + 1
end
linearize code
let sample = 0
while sample < length(code)
  let value = code[sample]
  echo "sample $&sample code $&value"
  let sample = sample + 1
end
rusage time
.endc

.end
