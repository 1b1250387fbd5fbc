# Connects the supply pins of the new clock buffers before they are kept too.
global_connect
set_dont_touch [get_cells *]
