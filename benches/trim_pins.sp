* Badgiro trim pins at .param code from logic on vdd

* The pins are set by static logic on the IP's own supply, so they follow vdd
* through ramps, steps and dips. They are gates and draw no DC current, so the
* 10k source only sets how fast they follow. It is weaker than a CMOS logic
* output, which keeps coupling onto the pins on the pessimistic side.
bt0 t0s 0 v = v(vdd)*({code-2*floor(code/2)})
bt1 t1s 0 v = v(vdd)*({floor(code/2)-2*floor(code/4)})
bt2 t2s 0 v = v(vdd)*({floor(code/4)-2*floor(code/8)})
bt3 t3s 0 v = v(vdd)*({floor(code/8)-2*floor(code/16)})
bt4 t4s 0 v = v(vdd)*({floor(code/16)-2*floor(code/32)})
bt5 t5s 0 v = v(vdd)*({floor(code/32)})
rt0 t0s t0 10k
rt1 t1s t1 10k
rt2 t2s t2 10k
rt3 t3s t3 10k
rt4 t4s t4 10k
rt5 t5s t5 10k
