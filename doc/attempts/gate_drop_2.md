# Gate drop, attempt 2: L as a full copy of G's network

L's network was made an exact copy of G's hold network (R_L switched with MODE like R_G,
a 24-unit sink on a mode-scaled bias line, I_L = I_S), with the input buffers raised to
15 and 4.5 uA so that BUF in hold stayed where it was. The droop bench read 0.54 V at
ff_hot with the core extracted (`signoff run signoff/wacsf.toml`), unchanged, and the
copy cost 7 to 20 dB of SFDR, so it was taken back (design notes).
