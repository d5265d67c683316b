# droop_mux, attempt 3: replica widened to 2 um

M_C was widened from 1.5 to 2.0 um so that it also covers the 0.36 to 0.63 fF between
T and its own H (design notes, "The replica also has to cover T"). The droop bench read
0.61 mV at ff_hot, 85 C, on the extracted core. The wider replica was kept, because it
brought feedthrough at ss_cold from -72.1 to -79.2 dB, but droop_mux stayed missed.
