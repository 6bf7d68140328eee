# Supply current with en low

The transient of `benches/bias_check.py` at tt drew 369 uA from the supply with en low. nb kept its charge on xcnb, so xm2 stayed on between xoffpg (holding `pg` at vdd) and xoffref (holding vref at vss). xoffnb now discharges nb as well, and the disabled supply current is 3 uA at tt.
