* ----------------------------------------------------------------------------
* noise_series_3mv.spice    3 mV source in series with the inp pin
* ----------------------------------------------------------------------------
* The lines below go right after the comparator's .subckt line, whose inp
* port is renamed inp_pin, so every inner net keeps its name. The inner inp
* sits 3 mV below the pin, which moves the trip point by +3 mV.
vseries inp_pin inp dc 3m
