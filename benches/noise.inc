* INPUT NOISE
* Devices are silent in a transient, so the input-referred density from .noise
* (source included, tail on at the lowest code) drives 64 tones at seeded
* random frequencies and phases across 4.3 to 4.7 GHz, so about eight fall in a
* window's 50 MHz noise bandwidth. The band is twice that of the .noise
* estimate, because with the trim code the search picks the tank regenerates
* 70 to 100 MHz below 4.5 GHz (tt), and tones that stop at 4.4 GHz left the
* noise at quench end about 14 dB low. noise_draw turns each phase by a different
* irrational fraction of a turn, so a deck that keeps its random draws across
* reset still gets other noise records. A stepped random source forced a
* breakpoint every step and ran four times slower. The figure is an estimate.
*
* The tones are applied while quench is high, with edges of about 1 ns. The idle
* tank's own noise adds under 0.03 dB at quench end, and tones in idle slots
* would hold the time step near 15 ps there.
.param noise_density=0 noise_band=0.4e9 noise_tones=64 noise_draw=0
.param tone_amp={noise_density*sqrt(2*noise_band/noise_tones)}
.subckt noise_tone a b gate k=0
.param frequency={4.3e9+noise_band*(k+aunif(0.5,0.5))/noise_tones} tone_phase={6.2831853*(aunif(0.5,0.5) + 0.618034*noise_draw*(k+1))}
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
xtone32 tone32 tone33 noise_gate noise_tone k=32
xtone33 tone33 tone34 noise_gate noise_tone k=33
xtone34 tone34 tone35 noise_gate noise_tone k=34
xtone35 tone35 tone36 noise_gate noise_tone k=35
xtone36 tone36 tone37 noise_gate noise_tone k=36
xtone37 tone37 tone38 noise_gate noise_tone k=37
xtone38 tone38 tone39 noise_gate noise_tone k=38
xtone39 tone39 tone40 noise_gate noise_tone k=39
xtone40 tone40 tone41 noise_gate noise_tone k=40
xtone41 tone41 tone42 noise_gate noise_tone k=41
xtone42 tone42 tone43 noise_gate noise_tone k=42
xtone43 tone43 tone44 noise_gate noise_tone k=43
xtone44 tone44 tone45 noise_gate noise_tone k=44
xtone45 tone45 tone46 noise_gate noise_tone k=45
xtone46 tone46 tone47 noise_gate noise_tone k=46
xtone47 tone47 tone48 noise_gate noise_tone k=47
xtone48 tone48 tone49 noise_gate noise_tone k=48
xtone49 tone49 tone50 noise_gate noise_tone k=49
xtone50 tone50 tone51 noise_gate noise_tone k=50
xtone51 tone51 tone52 noise_gate noise_tone k=51
xtone52 tone52 tone53 noise_gate noise_tone k=52
xtone53 tone53 tone54 noise_gate noise_tone k=53
xtone54 tone54 tone55 noise_gate noise_tone k=54
xtone55 tone55 tone56 noise_gate noise_tone k=55
xtone56 tone56 tone57 noise_gate noise_tone k=56
xtone57 tone57 tone58 noise_gate noise_tone k=57
xtone58 tone58 tone59 noise_gate noise_tone k=58
xtone59 tone59 tone60 noise_gate noise_tone k=59
xtone60 tone60 tone61 noise_gate noise_tone k=60
xtone61 tone61 tone62 noise_gate noise_tone k=61
xtone62 tone62 tone63 noise_gate noise_tone k=62
xtone63 tone63 tone64 noise_gate noise_tone k=63
vac tone64 rf_source dc 0 ac 1
rsource rf_source rf 50
