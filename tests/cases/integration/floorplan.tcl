# Analog nets as the datasheet asks: no buffer, resizing or repair on them
set_dont_touch [get_nets {inp inn outp outn vcm iref}]
