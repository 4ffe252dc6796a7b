.subckt cap_array cref ct vss

* C_REF, 16 UNITS
xcref1 cref vss cap_cmim w=33.225u l=33.225u
xcref2 cref vss cap_cmim w=33.225u l=33.225u
xcref3 cref vss cap_cmim w=33.225u l=33.225u
xcref4 cref vss cap_cmim w=33.225u l=33.225u
xcref5 cref vss cap_cmim w=33.225u l=33.225u
xcref6 cref vss cap_cmim w=33.225u l=33.225u
xcref7 cref vss cap_cmim w=33.225u l=33.225u
xcref8 cref vss cap_cmim w=33.225u l=33.225u
xcref9 cref vss cap_cmim w=33.225u l=33.225u
xcref10 cref vss cap_cmim w=33.225u l=33.225u
xcref11 cref vss cap_cmim w=33.225u l=33.225u
xcref12 cref vss cap_cmim w=33.225u l=33.225u
xcref13 cref vss cap_cmim w=33.225u l=33.225u
xcref14 cref vss cap_cmim w=33.225u l=33.225u
xcref15 cref vss cap_cmim w=33.225u l=33.225u
xcref16 cref vss cap_cmim w=33.225u l=33.225u

* C_T, 16 UNITS
xct1 ct vss cap_cmim w=33.225u l=33.225u
xct2 ct vss cap_cmim w=33.225u l=33.225u
xct3 ct vss cap_cmim w=33.225u l=33.225u
xct4 ct vss cap_cmim w=33.225u l=33.225u
xct5 ct vss cap_cmim w=33.225u l=33.225u
xct6 ct vss cap_cmim w=33.225u l=33.225u
xct7 ct vss cap_cmim w=33.225u l=33.225u
xct8 ct vss cap_cmim w=33.225u l=33.225u
xct9 ct vss cap_cmim w=33.225u l=33.225u
xct10 ct vss cap_cmim w=33.225u l=33.225u
xct11 ct vss cap_cmim w=33.225u l=33.225u
xct12 ct vss cap_cmim w=33.225u l=33.225u
xct13 ct vss cap_cmim w=33.225u l=33.225u
xct14 ct vss cap_cmim w=33.225u l=33.225u
xct15 ct vss cap_cmim w=33.225u l=33.225u
xct16 ct vss cap_cmim w=33.225u l=33.225u

* DUMMY RING, BOTH PLATES ON VSS
xdummy1 vss vss cap_cmim w=33.225u l=33.225u
xdummy2 vss vss cap_cmim w=33.225u l=33.225u
xdummy3 vss vss cap_cmim w=33.225u l=33.225u
xdummy4 vss vss cap_cmim w=33.225u l=33.225u
xdummy5 vss vss cap_cmim w=33.225u l=33.225u
xdummy6 vss vss cap_cmim w=33.225u l=33.225u
xdummy7 vss vss cap_cmim w=33.225u l=33.225u
xdummy8 vss vss cap_cmim w=33.225u l=33.225u
xdummy9 vss vss cap_cmim w=33.225u l=33.225u
xdummy10 vss vss cap_cmim w=33.225u l=33.225u
xdummy11 vss vss cap_cmim w=33.225u l=33.225u
xdummy12 vss vss cap_cmim w=33.225u l=33.225u
xdummy13 vss vss cap_cmim w=33.225u l=33.225u
xdummy14 vss vss cap_cmim w=33.225u l=33.225u
xdummy15 vss vss cap_cmim w=33.225u l=33.225u
xdummy16 vss vss cap_cmim w=33.225u l=33.225u
xdummy17 vss vss cap_cmim w=33.225u l=33.225u
xdummy18 vss vss cap_cmim w=33.225u l=33.225u
xdummy19 vss vss cap_cmim w=33.225u l=33.225u
xdummy20 vss vss cap_cmim w=33.225u l=33.225u
xdummy21 vss vss cap_cmim w=33.225u l=33.225u
xdummy22 vss vss cap_cmim w=33.225u l=33.225u
xdummy23 vss vss cap_cmim w=33.225u l=33.225u
xdummy24 vss vss cap_cmim w=33.225u l=33.225u
xdummy25 vss vss cap_cmim w=33.225u l=33.225u
xdummy26 vss vss cap_cmim w=33.225u l=33.225u
xdummy27 vss vss cap_cmim w=33.225u l=33.225u
xdummy28 vss vss cap_cmim w=33.225u l=33.225u
.ends cap_array
