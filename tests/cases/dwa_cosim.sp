DWA logic co-simulated through d_cosim, smoke test

* LOGIC TIMING
* The model delay stands for the logic's therm-to-sel budget at the slow
* corner. A short delay shows instead whether sel moves after a falling edge.
.param logic_delay=3.2n

* CLOCK AND RESET
* Rising edges cross DVDD/2 at 5.025 ns + k*12.5 ns, falling edges 6.25 ns later.
Vdvdd dvdd 0 {dvdd}
Vclk clk 0 PULSE(0 {dvdd} 5n 50p 50p 6.2n 12.5n)
Vrst_n rst_n 0 PWL(0 0 20n 0 20.05n {dvdd})

* THERMOMETER CODE AND ENABLE
* Each code arrives 1.5 ns after its rising edge, as from the comparator latches.
Vtherm0 therm0 0 PWL(0n {dvdd}  94n {dvdd}  94.05n 0  106.5n 0
+ 106.55n {dvdd}  169n {dvdd}  169.05n 0  181.5n 0
+ 181.55n {dvdd}  394n {dvdd}  394.05n 0  406.5n 0
+ 406.55n {dvdd})
Vtherm1 therm1 0 PWL(0n {dvdd}  69n {dvdd}  69.05n 0  106.5n 0
+ 106.55n {dvdd}  156.5n {dvdd}  156.55n 0  181.5n 0
+ 181.55n {dvdd}  244n {dvdd}  244.05n 0  256.5n 0
+ 256.55n {dvdd}  269n {dvdd}  269.05n 0  281.5n 0
+ 281.55n {dvdd}  381.5n {dvdd}  381.55n 0  406.5n 0
+ 406.55n {dvdd}  419n {dvdd}  419.05n 0  431.5n 0
+ 431.55n {dvdd}  494n {dvdd}  494.05n 0)
Vtherm2 therm2 0 PWL(0n {dvdd}  19n {dvdd}  19.05n 0  31.5n 0
+ 31.55n {dvdd}  69n {dvdd}  69.05n 0  119n 0
+ 119.05n {dvdd}  131.5n {dvdd}  131.55n 0  144n 0
+ 144.05n {dvdd}  156.5n {dvdd}  156.55n 0  181.5n 0
+ 181.55n {dvdd}  194n {dvdd}  194.05n 0  231.5n 0
+ 231.55n {dvdd}  269n {dvdd}  269.05n 0  281.5n 0
+ 281.55n {dvdd}  344n {dvdd}  344.05n 0  356.5n 0
+ 356.55n {dvdd}  394n {dvdd}  394.05n 0  406.5n 0
+ 406.55n {dvdd}  419n {dvdd}  419.05n 0  431.5n 0
+ 431.55n {dvdd}  494n {dvdd}  494.05n 0)
Vtherm3 therm3 0 PWL(0n {dvdd}  19n {dvdd}  19.05n 0  31.5n 0
+ 31.55n {dvdd}  69n {dvdd}  69.05n 0  106.5n 0
+ 106.55n {dvdd}  156.5n {dvdd}  156.55n 0  181.5n 0
+ 181.55n {dvdd}  206.5n {dvdd}  206.55n 0  231.5n 0
+ 231.55n {dvdd}  244n {dvdd}  244.05n 0  294n 0
+ 294.05n {dvdd}  344n {dvdd}  344.05n 0  356.5n 0
+ 356.55n {dvdd}  381.5n {dvdd}  381.55n 0  431.5n 0
+ 431.55n {dvdd}  494n {dvdd}  494.05n 0)
Vtherm4 therm4 0 PWL(0n {dvdd}  19n {dvdd}  19.05n 0  31.5n 0
+ 31.55n {dvdd}  69n {dvdd}  69.05n 0  119n 0
+ 119.05n {dvdd}  131.5n {dvdd}  131.55n 0  144n 0
+ 144.05n {dvdd}  156.5n {dvdd}  156.55n 0  181.5n 0
+ 181.55n {dvdd}  194n {dvdd}  194.05n 0  294n 0
+ 294.05n {dvdd}  344n {dvdd}  344.05n 0  369n 0
+ 369.05n {dvdd}  381.5n {dvdd}  381.55n 0  444n 0
+ 444.05n {dvdd}  481.5n {dvdd}  481.55n 0)
Vtherm5 therm5 0 PWL(0n 0  31.5n 0  31.55n {dvdd}  44n {dvdd}
+ 44.05n 0  56.5n 0  56.55n {dvdd}  69n {dvdd}
+ 69.05n 0  119n 0  119.05n {dvdd}  131.5n {dvdd}
+ 131.55n 0  294n 0  294.05n {dvdd}  331.5n {dvdd}
+ 331.55n 0  369n 0  369.05n {dvdd}  381.5n {dvdd}
+ 381.55n 0  444n 0  444.05n {dvdd}  456.5n {dvdd}
+ 456.55n 0  469n 0  469.05n {dvdd}  481.5n {dvdd}
+ 481.55n 0)
Vtherm6 therm6 0 PWL(0n 0  144n 0  144.05n {dvdd}  156.5n {dvdd}
+ 156.55n 0  181.5n 0  181.55n {dvdd}  194n {dvdd}
+ 194.05n 0  306.5n 0  306.55n {dvdd}  331.5n {dvdd}
+ 331.55n 0  369n 0  369.05n {dvdd}  381.5n {dvdd}
+ 381.55n 0  444n 0  444.05n {dvdd}  456.5n {dvdd}
+ 456.55n 0  469n 0  469.05n {dvdd}  481.5n {dvdd}
+ 481.55n 0)
Vdwa_en dwa_en 0 PWL(0n {dvdd}  356.5n {dvdd}  356.55n 0  406.5n 0
+ 406.55n {dvdd})

* BRIDGES AND LOGIC
* Vector ports of d_cosim are connected MSB first.
Ain [therm6 therm5 therm4 therm3 therm2 therm1 therm0 dwa_en rst_n clk]
+ [d_therm6 d_therm5 d_therm4 d_therm3 d_therm2 d_therm1 d_therm0 d_dwa_en d_rst_n d_clk] logic_in
Adwa [d_therm6 d_therm5 d_therm4 d_therm3 d_therm2 d_therm1 d_therm0 d_dwa_en d_rst_n d_clk]
+ [d_dout2 d_dout1 d_dout0 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0] dwa_logic
Aout [d_dout2 d_dout1 d_dout0 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0]
+ [dout2 dout1 dout0 sel6 sel5 sel4 sel3 sel2 sel1 sel0] logic_out
.model logic_in adc_bridge(in_low={dvdd/2} in_high={dvdd/2} rise_delay=10p fall_delay=10p)
.model dwa_logic d_cosim(simulation="$ROOT/build/cosim/dwa_cosim.so" delay={logic_delay})
.model logic_out dac_bridge(out_low=0 out_high={dvdd} out_undef={dvdd/2} input_load=1f t_rise=100p t_fall=100p)

.control
set num_threads=1
* One transient a process. The Verilator shim remembers its last outputs across a
* reset, so a second tran in the same session starts with stale sel bits.
tran 25p 505n
linearize

* SAMPLES AROUND THE FALLING EDGES
* sel is read 0.3 ns before each falling edge, for the retimer's setup and
* wiring, and again 1 ns after it, where it must not have moved.
let half = v(dvdd)[0]/2
let therm_word = (v(therm0) gt half) + 2*(v(therm1) gt half) + 4*(v(therm2) gt half) + 8*(v(therm3) gt half) + 16*(v(therm4) gt half) + 32*(v(therm5) gt half) + 64*(v(therm6) gt half)
let sel_word = (v(sel0) gt half) + 2*(v(sel1) gt half) + 4*(v(sel2) gt half) + 8*(v(sel3) gt half) + 16*(v(sel4) gt half) + 32*(v(sel5) gt half) + 64*(v(sel6) gt half)
let dout_word = (v(dout0) gt half) + 2*(v(dout1) gt half) + 4*(v(dout2) gt half)
let enable = v(dwa_en) gt half
let cycle = 0
while cycle < 40
  let edge = 451 + 500*cycle
  let therm_sample = therm_word[edge]
  let enable_sample = enable[edge]
  let setup_sample = sel_word[edge - 12]
  let hold_sample = sel_word[edge + 40]
  let dout_sample = dout_word[edge]
  echo sample $&cycle therm $&therm_sample enable $&enable_sample sel $&setup_sample held $&hold_sample dout $&dout_sample
  let cycle = cycle + 1
end
.endc
.end
