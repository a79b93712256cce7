# the hold delays of CE and WE ahead of the clock gates are buffers to the
# flow, which would otherwise remove them
set_dont_touch [get_cells {ce_delay we_delay}]
