* CMOS side of the lane with the PRBS7 word source
* A wrapper beside the run includes the corner header, then spice/tspc_sr5.sp, spice/div5_cmos.sp
* and spice/div2_cmos.sp, then this deck. ngspice must run where build/casel_lane_cosim.vvp
* resolves, in the repository root or in a run folder that links build/ from it.
* tools/build_vvp.sh compiles that image with iverilog. d_cosim with simulation="ivlng" loads
* ivlng.so from the lib/ngspice folder of the ngspice installation, beside the code models, and
* ivlng.so loads libvvp.so and the VPI module ivlng.vpi from that folder.

.option warn=1

* SUPPLY AND CLOCK
Vdd vdd 0 {vdd}
Vck clock_source 0 pulse(0 {vdd} 0.2n 30p 30p 282.5p 625p)
Rck clock_source ck 50
Cck ck 0 20f $ wire estimate, ten registers and the divider

* RESET
* Asserted at 0.1 ns and released 100 ps after the fourth rising ck edge, as the reset chain
* does. The Icarus shim sets the logic inputs when the simulation starts, before the always
* blocks wait on them, so a reset that is low from time zero never resets the logic.
Vrst reset_source 0 pwl(0 {vdd} 0.1n {vdd} 0.13n 0 2.19n 0 2.22n {vdd})
Rrst reset_source rst_n 300
Crst rst_n 0 10f $ wire estimate

* DIVIDERS
Xdiv5 ck rst_n clk320 ld320 vdd 0 div5_cmos
Xdiv2 clk320 rst_n clk160 vdd 0 div2_cmos
Cld ld320 0 20f $ wire estimate, fifty load muxes
Cclk320 clk320 0 10f $ wire estimate
Cclk160 clk160 0 10f $ wire estimate

* WORD SOURCE
Aclocks [clk160 clk320 rst_n] [clk160_d clk320_d rst_n_d] logic_input
.model logic_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
* word50_upper then word50_lower of casel_lane_cosim, each most significant bit first. The
* lane reset of the word path is the bench reset here.
Asource [clk160_d clk320_d rst_n_d rst_n_d]
+ [word49_d word48_d word47_d word46_d word45_d word44_d word43_d word42_d word41_d word40_d
+  word39_d word38_d word37_d word36_d word35_d word34_d word33_d word32_d word31_d word30_d
+  word29_d word28_d word27_d word26_d word25_d word24_d word23_d word22_d word21_d word20_d
+  word19_d word18_d word17_d word16_d word15_d word14_d word13_d word12_d word11_d word10_d
+  word9_d word8_d word7_d word6_d word5_d word4_d word3_d word2_d word1_d word0_d] null word_source
.model word_source d_cosim simulation="ivlng" sim_args=["build/casel_lane_cosim.vvp"] delay=1p
Awords
+ [word0_d word1_d word2_d word3_d word4_d word5_d word6_d word7_d word8_d word9_d
+  word10_d word11_d word12_d word13_d word14_d word15_d word16_d word17_d word18_d word19_d
+  word20_d word21_d word22_d word23_d word24_d word25_d word26_d word27_d word28_d word29_d
+  word30_d word31_d word32_d word33_d word34_d word35_d word36_d word37_d word38_d word39_d
+  word40_d word41_d word42_d word43_d word44_d word45_d word46_d word47_d word48_d word49_d]
+ [source0 source1 source2 source3 source4 source5 source6 source7 source8 source9
+  source10 source11 source12 source13 source14 source15 source16 source17 source18 source19
+  source20 source21 source22 source23 source24 source25 source26 source27 source28 source29
+  source30 source31 source32 source33 source34 source35 source36 source37 source38 source39
+  source40 source41 source42 source43 source44 source45 source46 source47 source48 source49]
+ logic_output
.model logic_output dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p

* WORD50 INTO THE REGISTERS
.subckt word_line source word
Rdrive source word 300
Cwire word 0 5f $ wire estimate
.ends word_line
Xline0 source0 word0 word_line
Xline1 source1 word1 word_line
Xline2 source2 word2 word_line
Xline3 source3 word3 word_line
Xline4 source4 word4 word_line
Xline5 source5 word5 word_line
Xline6 source6 word6 word_line
Xline7 source7 word7 word_line
Xline8 source8 word8 word_line
Xline9 source9 word9 word_line
Xline10 source10 word10 word_line
Xline11 source11 word11 word_line
Xline12 source12 word12 word_line
Xline13 source13 word13 word_line
Xline14 source14 word14 word_line
Xline15 source15 word15 word_line
Xline16 source16 word16 word_line
Xline17 source17 word17 word_line
Xline18 source18 word18 word_line
Xline19 source19 word19 word_line
Xline20 source20 word20 word_line
Xline21 source21 word21 word_line
Xline22 source22 word22 word_line
Xline23 source23 word23 word_line
Xline24 source24 word24 word_line
Xline25 source25 word25 word_line
Xline26 source26 word26 word_line
Xline27 source27 word27 word_line
Xline28 source28 word28 word_line
Xline29 source29 word29 word_line
Xline30 source30 word30 word_line
Xline31 source31 word31 word_line
Xline32 source32 word32 word_line
Xline33 source33 word33 word_line
Xline34 source34 word34 word_line
Xline35 source35 word35 word_line
Xline36 source36 word36 word_line
Xline37 source37 word37 word_line
Xline38 source38 word38 word_line
Xline39 source39 word39 word_line
Xline40 source40 word40 word_line
Xline41 source41 word41 word_line
Xline42 source42 word42 word_line
Xline43 source43 word43 word_line
Xline44 source44 word44 word_line
Xline45 source45 word45 word_line
Xline46 source46 word46 word_line
Xline47 source47 word47 word_line
Xline48 source48 word48 word_line
Xline49 source49 word49 word_line

* TEN REGISTERS, REGISTER m TAKES word50[m + 10j]
Xreg0 word0 word10 word20 word30 word40 ld320 ck q0 qb0 vdd 0 tspc_sr5
Xreg1 word1 word11 word21 word31 word41 ld320 ck q1 qb1 vdd 0 tspc_sr5
Xreg2 word2 word12 word22 word32 word42 ld320 ck q2 qb2 vdd 0 tspc_sr5
Xreg3 word3 word13 word23 word33 word43 ld320 ck q3 qb3 vdd 0 tspc_sr5
Xreg4 word4 word14 word24 word34 word44 ld320 ck q4 qb4 vdd 0 tspc_sr5
Xreg5 word5 word15 word25 word35 word45 ld320 ck q5 qb5 vdd 0 tspc_sr5
Xreg6 word6 word16 word26 word36 word46 ld320 ck q6 qb6 vdd 0 tspc_sr5
Xreg7 word7 word17 word27 word37 word47 ld320 ck q7 qb7 vdd 0 tspc_sr5
Xreg8 word8 word18 word28 word38 word48 ld320 ck q8 qb8 vdd 0 tspc_sr5
Xreg9 word9 word19 word29 word39 word49 ld320 ck q9 qb9 vdd 0 tspc_sr5

* CONVERTER INPUT LOADS
* Each stream and its complement see the two w=4u input gates of a CMOS-to-CML converter.
.subckt converter_load a
XM1 0 a 0 0 sg13_lv_nmos w=4u l=0.13u
XM2 0 a 0 0 sg13_lv_nmos w=4u l=0.13u
Cwire a 0 5f $ wire estimate
.ends converter_load
Xload0 q0 converter_load
Xload1 q1 converter_load
Xload2 q2 converter_load
Xload3 q3 converter_load
Xload4 q4 converter_load
Xload5 q5 converter_load
Xload6 q6 converter_load
Xload7 q7 converter_load
Xload8 q8 converter_load
Xload9 q9 converter_load
Xloadb0 qb0 converter_load
Xloadb1 qb1 converter_load
Xloadb2 qb2 converter_load
Xloadb3 qb3 converter_load
Xloadb4 qb4 converter_load
Xloadb5 qb5 converter_load
Xloadb6 qb6 converter_load
Xloadb7 qb7 converter_load
Xloadb8 qb8 converter_load
Xloadb9 qb9 converter_load

.control
tran 5p 26.5n
linearize
let period = 625p
let step = time[1] - time[0]
let threshold = mean(v(vdd)) / 2

* TIMING
* Edges before the reset release at 2.2 ns are not counted.
meas tran first_edge when v(ck)=$&threshold rise=1
meas tran first_clk320 when v(clk320)=$&threshold rise=1 td=2.2n
meas tran first_clk160 when v(clk160)=$&threshold rise=1 td=2.2n
meas tran supply_current avg i(Vdd) from=6n to=25n

* STREAMS AGAINST THE WORD AT EACH LOAD EDGE
* Stream m must carry word50[m + 10j] in the ck cycle j after the load edge. Each bit is read
* at the next rising ck edge, where the converter and the CML register take it.
let ck_vector = v(ck)
let ld_vector = v(ld320)
let clk320_vector = v(clk320)
let last = length(ck_vector) - 1
let serial = vector(400) * 0
let load_times = vector(20) * 0
let halves = 0
let order_errors = 0
let complement_errors = 0
let alignment_errors = 0
let edge = 0
while edge lt 40
  let edge_time = first_edge + edge * period
  let index = floor(edge_time / step + 0.5)
  let after = index + floor(6 * period / step)
  if after le last
    if ld_vector[index] gt threshold
      let before = index - floor(0.5 * period / step)
      let later = index + floor(0.9 * period / step)
      if clk320_vector[before] gt threshold
        let alignment_errors = alignment_errors + 1
      end
      if clk320_vector[later] lt threshold
        let alignment_errors = alignment_errors + 1
      end
      foreach m 0 1 2 3 4 5 6 7 8 9
        let q_vector = v(q$m)
        let qb_vector = v(qb$m)
        foreach j 0 1 2 3 4
          let bit = $m + 10 * $j
          let word_vector = v(word$&bit)
          let expected = word_vector[index] gt threshold
          let sample = index + floor(($j + 1) * period / step + 0.5)
          let stream = q_vector[sample] gt threshold
          let complement = qb_vector[sample] gt threshold
          if stream ne expected
            let order_errors = order_errors + 1
          end
          if complement eq stream
            let complement_errors = complement_errors + 1
          end
          if halves lt 8
            let serial[50 * halves + bit] = stream
          end
        end
      end
      let load_times[halves] = edge_time
      let halves = halves + 1
    end
  end
  let edge = edge + 1
end
let bits_compared = 50 * halves

* PRBS7 ORDER OF THE SENT BITS
* Halves that still carry the reset value are skipped. The word path may load its first half
* twice after reset, and a repeat of the first half is skipped as well. The rest must start
* with the seed (seven ones) and follow b[n+7] = b[n] xor b[n+1].
let start = 0
let found = 0
while found eq 0
  if start ge bits_compared
    let found = 1
  else
    if serial[start] gt 0.5
      let found = 1
    else
      let start = start + 1
    end
  end
end
let first_prbs = start
let repeated = 0
if start + 100 le bits_compared
  let repeated = 1
  let n = 0
  while n lt 50
    if serial[start + n] ne serial[start + 50 + n]
      let repeated = 0
    end
    let n = n + 1
  end
end
if repeated
  let start = start + 50
end
let prbs_bits = bits_compared - start
let prbs_errors = 0
let n = start
while n lt start + 7
  if n lt bits_compared
    if serial[n] lt 0.5
      let prbs_errors = prbs_errors + 1
    end
  end
  let n = n + 1
end
while n lt bits_compared
  let expected_bit = serial[n - 7] + serial[n - 6] - 2 * serial[n - 7] * serial[n - 6]
  if serial[n] ne expected_bit
    let prbs_errors = prbs_errors + 1
  end
  let n = n + 1
end

* FIRST STREAM BIT
* The first one on stream 0 is bit 0 of the first word, so its load edge is the one at the
* first half that is not the reset value.
let first_half = floor(first_prbs / 50)
let first_load = load_times[first_half]
let settle_level = 1.8 * threshold
meas tran first_bit_cross when v(q0)=$&threshold rise=1 td=$&first_load
meas tran first_bit_settle when v(q0)=$&settle_level rise=1 td=$&first_load
let load_to_cross = first_bit_cross - first_load
let load_to_settle = first_bit_settle - first_load

* CLOCK TO OUTPUT
* Each delay is taken from the last rising ck edge before the output crosses half supply.
meas tran first_ld_rise when v(ld320)=$&threshold rise=1 td=2.2n
meas tran first_ld_fall when v(ld320)=$&threshold fall=1 td=2.2n
meas tran first_stream_fall when v(q0)=$&threshold fall=1 td=2.2n
let ck_to_clk320 = first_clk320 - first_edge - period * floor((first_clk320 - first_edge) / period)
let ck_to_ld_rise = first_ld_rise - first_edge - period * floor((first_ld_rise - first_edge) / period)
let ck_to_ld_fall = first_ld_fall - first_edge - period * floor((first_ld_fall - first_edge) / period)
let clk320_to_clk160 = first_clk160 - first_clk320
let ck_to_stream_fall = first_stream_fall - first_edge - period * floor((first_stream_fall - first_edge) / period)

echo "halves $&halves"
echo "bits_compared $&bits_compared"
echo "order_errors $&order_errors"
echo "complement_errors $&complement_errors"
echo "alignment_errors $&alignment_errors"
echo "prbs_bits $&prbs_bits"
echo "prbs_errors $&prbs_errors"
echo "load_to_first_bit_cross $&load_to_cross"
echo "load_to_first_bit_settle $&load_to_settle"
echo "ck_to_clk320 $&ck_to_clk320"
echo "ck_to_ld320_rise $&ck_to_ld_rise"
echo "ck_to_ld320_fall $&ck_to_ld_fall"
echo "clk320_to_clk160 $&clk320_to_clk160"
echo "ck_to_stream_fall $&ck_to_stream_fall"
echo "supply_current $&supply_current"

* VERDICT
* A run that never carries two words of PRBS7 to the streams fails, whatever else it shows.
let failures = order_errors + complement_errors + alignment_errors + prbs_errors
if prbs_bits lt 200
  let failures = failures + 1
  echo "fewer than 200 PRBS7 bits reached the streams"
end
if failures eq 0
  echo "cmos_side PASS"
else
  echo "cmos_side FAIL"
end
.endc
