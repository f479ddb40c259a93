* INPUT NOISE
* Devices are silent in a transient, so the input-referred density from .noise
* (source included, tail on at the lowest code) drives 32 tones at seeded
* random frequencies and phases across 4.4 to 4.6 GHz, so about eight fall in a
* window's 50 MHz noise bandwidth. noise_draw turns each phase by a different
* irrational fraction of a turn, so a deck that keeps its random draws across
* reset still gets other noise records. A stepped random source forced a
* breakpoint every step and ran four times slower. The figure is an estimate.
*
* The tones are applied while quench is high, with edges of about 1 ns. The idle
* tank's own noise adds under 0.03 dB at quench end, and tones in idle slots
* would hold the time step near 15 ps there.
.param noise_density=0 noise_band=0.2e9 noise_tones=32 noise_draw=0
.param tone_amp={noise_density*sqrt(2*noise_band/noise_tones)}
.subckt noise_tone a b gate k=0
.param frequency={4.4e9+noise_band*(k+aunif(0.5,0.5))/noise_tones} tone_phase={6.2831853*(aunif(0.5,0.5) + 0.618034*noise_draw*(k+1))}
btone a b v={tone_amp*v(gate)*sin(6.2831853*frequency*time+tone_phase)}
.ends noise_tone

* NOISE GATE FROM QUENCH
bnoise_gate noise_gate_raw 0 v={v(quench)/vdd}
rnoise_gate noise_gate_raw noise_gate 1k
cnoise_gate noise_gate 0 0.5p

* TONE CHAIN FROM burst TO rf, THROUGH THE 50 OHM SOURCE
vtone_start burst tone0 0
xtone0 tone0 tone1 noise_gate noise_tone k=0
xtone1 tone1 tone2 noise_gate noise_tone k=1
xtone2 tone2 tone3 noise_gate noise_tone k=2
xtone3 tone3 tone4 noise_gate noise_tone k=3
xtone4 tone4 tone5 noise_gate noise_tone k=4
xtone5 tone5 tone6 noise_gate noise_tone k=5
xtone6 tone6 tone7 noise_gate noise_tone k=6
xtone7 tone7 tone8 noise_gate noise_tone k=7
xtone8 tone8 tone9 noise_gate noise_tone k=8
xtone9 tone9 tone10 noise_gate noise_tone k=9
xtone10 tone10 tone11 noise_gate noise_tone k=10
xtone11 tone11 tone12 noise_gate noise_tone k=11
xtone12 tone12 tone13 noise_gate noise_tone k=12
xtone13 tone13 tone14 noise_gate noise_tone k=13
xtone14 tone14 tone15 noise_gate noise_tone k=14
xtone15 tone15 tone16 noise_gate noise_tone k=15
xtone16 tone16 tone17 noise_gate noise_tone k=16
xtone17 tone17 tone18 noise_gate noise_tone k=17
xtone18 tone18 tone19 noise_gate noise_tone k=18
xtone19 tone19 tone20 noise_gate noise_tone k=19
xtone20 tone20 tone21 noise_gate noise_tone k=20
xtone21 tone21 tone22 noise_gate noise_tone k=21
xtone22 tone22 tone23 noise_gate noise_tone k=22
xtone23 tone23 tone24 noise_gate noise_tone k=23
xtone24 tone24 tone25 noise_gate noise_tone k=24
xtone25 tone25 tone26 noise_gate noise_tone k=25
xtone26 tone26 tone27 noise_gate noise_tone k=26
xtone27 tone27 tone28 noise_gate noise_tone k=27
xtone28 tone28 tone29 noise_gate noise_tone k=28
xtone29 tone29 tone30 noise_gate noise_tone k=29
xtone30 tone30 tone31 noise_gate noise_tone k=30
xtone31 tone31 tone32 noise_gate noise_tone k=31
vac tone32 rf_source dc 0 ac 1
rsource rf_source rf 50
