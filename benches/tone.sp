HOAMOD -6 dBFS 1 kHz tone, 2560 coherent codes after DV
.include $ROOT/benches/tone.spice
.end
