# Reset margin, attempt 3: I_F centred at fast_hot

Design. As attempt 2, with Mfr of 98 fingers in place of 108, which centres I_F near 11 pA at fast_hot and 70 C, as high as the 14 pA row allows with the samples' spread.

Run. The channel sign-off run of the README (`csa_op`, the CSA extracted, the bias block on its schematic, 16 samples at slow_cold and fast_hot, 0, 27 and 70 C).

Result. @RESULT@
