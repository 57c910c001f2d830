* reference, clock and load of the whole regulator with its logic
* Decks set vdd, iload, cload and clock_pulses (0 keeps the clock running), and drive sup and en,
* most through benches/steady_supply.inc.
.include ../cells/ldo.spice
.include trim_logic.inc

* supply and references
Rsup sup vin 0.1
Vrefs refs 0 0.6
Rref refs vref 10k
Ibias vin ibias 1u

* 1 MHz calibration clock
Vclock clock_source 0 pulse(0 {vdd} 0.5u 20n 20n 480n 1u {clock_pulses})
Rclock clock_source clk 1k
Cclock clk 0 5f
Cenable en 0 5f

Xldo vin 0 vout vref ibias cal eq trim0 trim1 trim2 trim3 trim4 cmp en sar_en ldo
Xlogic vin 0 clk sar_en cmp cal eq trim0 trim1 trim2 trim3 trim4 ready trim_logic

* resistive load, so vout starts at 0 V with the pass device off
Rload vout 0 {1.2/iload}
Cload vout 0 {cload}
