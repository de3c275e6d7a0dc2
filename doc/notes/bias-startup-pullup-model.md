# Start-up pull-up outside the model's bins

The weak start-up pull-up was first drawn as pfet_01v8 with W = 0.42 um and L = 20 um.
The DC run at ss and 125 C (scratch deck b_ss_125.sp) aborted with a BSIM4 fatal error
(Pclm negative in the selected bin), so no ss result existed.

The pull-up is now W = 0.5 um, L = 8 um, which loads cleanly at every corner and still
passes well under 1 uA. bench/bias_start.sp runs at tt, ss and ff and at both crossings.

The crossing runs were not recorded with the first version of this note. They
are now made by `make crossings` (doc/runs/crossings.txt): ss at -40 C and
1.71 V, ff at 125 C and 1.71 V, ss with low passives and ff with high
passives.
