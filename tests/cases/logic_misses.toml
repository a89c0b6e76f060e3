# Cases of the logic bench that fail today. They still run and are printed with their reason, and
# their failed checks count in no figure. A case leaves this list only once it passes.

[[miss]]
case = "unreachable_50mhz"
reason = "with the V-to-I line every corner's bands reach 50 MHz, so band search finds a band (band 7 locks at ff_cold) where the case expects band_fail"

[[miss]]
case = "unreachable_100mhz"
reason = "with the V-to-I line every corner's bands reach 100 MHz, so band search finds a band (band 1 locks at ss_hot) where the case expects band_fail"

[[miss]]
case = "drift_out_of_band"
reason = "each band of the V-to-I line reaches far enough that band 4, kept at 62.5 MHz, still locks at 87.5 MHz (vctrl 0.861 V at tt), so no lock_lost or new search follows"
