# droop_mux, attempt 2: G's wiring to VSS matched to L's

G carries about 12.5 fF of wiring to VSS in the extracted core and L less than 1 fF, so
G's time constant in hold is longer than L's. In a scratch copy of the extracted
netlist, G's capacitance to VSS was made equal to L's. The droop bench then read
0.62 mV at ff_hot, 85 C. Nothing was changed in the drawing.
