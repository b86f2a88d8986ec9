# The rival handed over as adimpa_top, and why (the checker and the reports read this).
set chosen adimpa_b
set chosen_reason "B is the only rival that holds Rout >= 1 MOhm at 5.0 V: the simple source of A and the steering switch of C see up to 4.9 V drain-source there and the model's impact-ionisation (substrate) current, rising steeply with Vds, pulls their output resistance under 1 MOhm. C also fails standby and the supply ratio, since it dumps every idle source."
