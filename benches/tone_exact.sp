HOAMOD -6 dBFS 1 kHz tone, 2560 coherent codes after DV, without device bypass
.include $ROOT/benches/tone.spice

* SOLVER
* Device bypass off, overriding the whole-circuit harness. A bypassed device keeps its last current while
* its terminals move within the tolerances, which left an error of 0.21 % of a code step rms in the DAC's
* charge each period, against 0.0001 % without it (`dac_charge` bench at tt; design failures, "Transistor
* tone at tt down to 73.78 dB"). It costs about a third more CPU time, so CI runs the tone with bypass
* and this deck runs outside CI.
.options bypass=0
.end
