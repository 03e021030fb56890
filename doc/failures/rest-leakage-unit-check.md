# boost_at_rest not measured at tt, ss_cold and ff_cold

At rest the boost devices carry only leakage, from 2e-6 uA (ss_cold) to 0.02 uA (ss_hot). signoff reads a value this far below the 10 uA limit as a figure that lacks its unit prefix, so the row reports "not measured" at tt, ss_cold and ff_cold, while it is judged and met at ss_hot.

The deck does print microamps (boost_up_ua and boost_down_ua are printed beside it, and a copy of the detector with M12 drawn like M10 reads 159 uA). The fix is the bench key `as_printed = ["boost_ua"]` for the rest bench in signoff/arnica_slew.toml, which is now set. In the signoff run of 2026-12-22 the row was judged and met at all four corners, 20 samples at each of the three inputs, worst 0.018 uA at ss_hot.
