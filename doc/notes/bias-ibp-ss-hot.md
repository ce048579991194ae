# Bias: ibp is lowest at ss_hot

The stage 3 reference current (ibp) comes from the VGS of an L = 2 um NMOS across an rppd resistor, with the NMOS biased from the constant-gm current. No sizing of that device keeps ss_hot at or above tt while ss_cold also stays at or above tt. At ss_hot the NMOS gate voltage is close to its tt value while rppd is 11 % high, so the current falls by about 5 %. A weighted sum with the constant-gm current does not help, because that current is flat at ss_hot and low at ss_cold.

The output mirror is therefore scaled for 53.5 uA at tt. Over the five corners ibp stays between 50.7 uA (ss_hot) and 57.3 uA (ff_cold), and ss_cold (56.0 uA) stays above tt.
