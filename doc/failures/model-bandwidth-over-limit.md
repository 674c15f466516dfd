# Loop bandwidth three to four times the limit

The model bench gave a bandwidth of 41.1 MHz at tt_0p70v_25c and 52.0 MHz at ss_0p665v_125c (commit 2956b84), where the specification allows 7.5 to 12.5 MHz. Peaking and lock time met their rows.

Cause. The PFD driving the DCO moves the next fb edge by 0.47 ps (tt) and 0.54 ps (ss) for every picosecond of error near lock, measured at the worst of 8 arrival phases. The legs were sized for 0.13 from their static frequency shift, and the PFD's faster clear near zero skew was expected to double that to about 0.26. The measured large-signal gain at ±100 ps is 0.15 to 0.19, so the legs also act more strongly in the running ring than their static shift says. With a proportional gain Kp per cycle the loop's pole sits at 1 − Kp, and 0.47 puts the −3 dB point near 40 MHz.

Fix. The PFD was changed to clear after six inverters with its outputs taken from the set nodes, and the legs were resized from the measured phase transfer. At commit 5ff8556 the model bench gave a slope of 0.12 near lock and a bandwidth of 8.14 MHz at tt_0p70v_25c, inside the row.
