# A deliberate test bug: a deck that gives sg13_lv_nmos a W tolerance of one grid step (5 nm).
tolerance("sg13_lv_nmos", "W", :absolute => 0.005)
