# Bias: gate filter slowed start-up

With 200 kOhm in the ibn gate filters, ibn was still 2.3 % (ss_cold) and 2.7 % (ss_hot) low at 12 us in the 10 us supply-ramp test. At 1.08 V the core only starts near 9 us, when the ramp passes about 0.95 V, and the filter with the output gate load (about 3.5 pF) then needs several microseconds.

The filter resistors were halved to 100 kOhm. ibn is now within 0.26 % at 12 us at every corner, and the ripple on ibn at 1 MHz rose from 5.1 to 6.1 nA/mV at tt.
