# global_connect skips a dont_touch instance and CTS refuses to reconnect its
# clock pin, so the cells are released for PDN and CTS alone.
unset_dont_touch [get_cells *]
