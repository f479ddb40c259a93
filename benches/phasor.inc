* Quench-end phasor of one window, included in a .control block once the deck
* has set window_end and cal_record: the last four carrier periods at 4.5 GHz
* with their mean taken off, left in phasor_i and phasor_q. The tank sits a few
* mV apart at DC, and a record of a fractional number of periods would turn
* that offset into a phasor near 1 mV.
reset
tran 20p $window_end $cal_record 50p
let vtank = v(tp)-v(tn)
meas tran vtank_dc avg vtank from=$cal_record to=$window_end
let centred = vtank - vtank_dc
let in_phase = centred*cos(2*3.14159265*4.5e9*time)
let quadrature = centred*sin(2*3.14159265*4.5e9*time)
meas tran phasor_i integ in_phase from=$cal_record to=$window_end
meas tran phasor_q integ quadrature from=$cal_record to=$window_end
set phasor_i = "$&phasor_i"
set phasor_q = "$&phasor_q"
