.subckt feedback_cap sum top vss
* vss holds the drawn array's ring of dummy units, which LVS drops as shorted devices
* twenty units of the row capacitor, so a row steps the output by one twentieth of vref
xu1 sum top cap_cmim w=3.6u l=3.6u
xu2 sum top cap_cmim w=3.6u l=3.6u
xu3 sum top cap_cmim w=3.6u l=3.6u
xu4 sum top cap_cmim w=3.6u l=3.6u
xu5 sum top cap_cmim w=3.6u l=3.6u
xu6 sum top cap_cmim w=3.6u l=3.6u
xu7 sum top cap_cmim w=3.6u l=3.6u
xu8 sum top cap_cmim w=3.6u l=3.6u
xu9 sum top cap_cmim w=3.6u l=3.6u
xu10 sum top cap_cmim w=3.6u l=3.6u
xu11 sum top cap_cmim w=3.6u l=3.6u
xu12 sum top cap_cmim w=3.6u l=3.6u
xu13 sum top cap_cmim w=3.6u l=3.6u
xu14 sum top cap_cmim w=3.6u l=3.6u
xu15 sum top cap_cmim w=3.6u l=3.6u
xu16 sum top cap_cmim w=3.6u l=3.6u
xu17 sum top cap_cmim w=3.6u l=3.6u
xu18 sum top cap_cmim w=3.6u l=3.6u
xu19 sum top cap_cmim w=3.6u l=3.6u
xu20 sum top cap_cmim w=3.6u l=3.6u
.ends feedback_cap
