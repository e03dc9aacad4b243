# Every pin on the far edge from the macro's own, so that each route is long
set_io_pin_constraint -region top:* -pin_names {clk rst_n trim_shift trim_data inp inn vcm iref outp outn}
