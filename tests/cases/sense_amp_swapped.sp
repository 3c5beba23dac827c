* Sense amplifier with so and sob exchanged, so that every read returns the wrong data

.subckt sense_amp dl dlb sae so sob vdd vss
xs dl dlb sae sob so vdd vss sense_amp_real
.ends
