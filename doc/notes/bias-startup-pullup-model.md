# Start-up pull-up outside the model's bins

The weak start-up pull-up was first drawn as pfet_01v8 with W = 0.42 um and L = 20 um.
The DC run at ss and 125 C (scratch deck b_ss_125.sp) aborted with a BSIM4 fatal error
(Pclm negative in the selected bin), so no ss result existed.

The pull-up is now W = 0.5 um, L = 8 um, which loads cleanly at every corner and still
passes well under 1 uA. bench/bias_start.sp runs at tt, ss and ff and at both crossings.
