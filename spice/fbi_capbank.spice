* fbi_capbank: integration and auto-zero capacitors
.subckt fbi_capbank COL OUT CB AZN VREF

* Top plates go on the summing nodes and the store, bottom plates on OUT and VREF. The bottom plate has
* the larger parasitic to the substrate, and the driven nodes absorb it without adding to C_p or picking
* up substrate noise.

* C_A, 3.95 pF, top plate on COL
* Its units are 1.2 % smaller than C_B's, so (C_A + C_B) / C_A is 3.023. The 4 pF range loses about 0.8 %
* more gain to the OTA's finite loop gain than the 12 pF range, and this puts the column's ratio near 3.000.
XCA1 COL OUT cap_cmim w=25.615u l=25.615u  ; 0.988 pF at 1.5 fF/um2 and 40 aF/um
XCA2 COL OUT cap_cmim w=25.615u l=25.615u
XCA3 COL OUT cap_cmim w=25.615u l=25.615u
XCA4 COL OUT cap_cmim w=25.615u l=25.615u

* C_B, 8 pF, top plate on CB
XCB1 CB OUT cap_cmim w=25.765u l=25.765u  ; 1.00 pF unit
XCB2 CB OUT cap_cmim w=25.765u l=25.765u  ; unit
XCB3 CB OUT cap_cmim w=25.765u l=25.765u  ; unit
XCB4 CB OUT cap_cmim w=25.765u l=25.765u  ; unit
XCB5 CB OUT cap_cmim w=25.765u l=25.765u  ; unit
XCB6 CB OUT cap_cmim w=25.765u l=25.765u  ; unit
XCB7 CB OUT cap_cmim w=25.765u l=25.765u  ; unit
XCB8 CB OUT cap_cmim w=25.765u l=25.765u  ; unit

* C_az, 48 pF, top plate on AZN
* With N it sets the auto-zero loop's bandwidth, and so how much OTA flicker the store keeps. The 48
* units take about 32,000 um2. They are 1 pF units because the kit's MIM generator draws at most 30 um a side.
XCZ1 AZN VREF cap_cmim w=25.765u l=25.765u  ; 1.00 pF unit
XCZ2 AZN VREF cap_cmim w=25.765u l=25.765u  ; unit
XCZ3 AZN VREF cap_cmim w=25.765u l=25.765u  ; unit
XCZ4 AZN VREF cap_cmim w=25.765u l=25.765u  ; unit
XCZ5 AZN VREF cap_cmim w=25.765u l=25.765u  ; unit
XCZ6 AZN VREF cap_cmim w=25.765u l=25.765u  ; unit
XCZ7 AZN VREF cap_cmim w=25.765u l=25.765u  ; unit
XCZ8 AZN VREF cap_cmim w=25.765u l=25.765u  ; unit
XCZ9 AZN VREF cap_cmim w=25.765u l=25.765u  ; unit
XCZ10 AZN VREF cap_cmim w=25.765u l=25.765u  ; unit
XCZ11 AZN VREF cap_cmim w=25.765u l=25.765u  ; unit
XCZ12 AZN VREF cap_cmim w=25.765u l=25.765u  ; unit
XCZ13 AZN VREF cap_cmim w=25.765u l=25.765u  ; unit
XCZ14 AZN VREF cap_cmim w=25.765u l=25.765u  ; unit
XCZ15 AZN VREF cap_cmim w=25.765u l=25.765u  ; unit
XCZ16 AZN VREF cap_cmim w=25.765u l=25.765u  ; unit
XCZ17 AZN VREF cap_cmim w=25.765u l=25.765u  ; unit
XCZ18 AZN VREF cap_cmim w=25.765u l=25.765u  ; unit
XCZ19 AZN VREF cap_cmim w=25.765u l=25.765u  ; unit
XCZ20 AZN VREF cap_cmim w=25.765u l=25.765u  ; unit
XCZ21 AZN VREF cap_cmim w=25.765u l=25.765u  ; unit
XCZ22 AZN VREF cap_cmim w=25.765u l=25.765u  ; unit
XCZ23 AZN VREF cap_cmim w=25.765u l=25.765u  ; unit
XCZ24 AZN VREF cap_cmim w=25.765u l=25.765u  ; unit
XCZ25 AZN VREF cap_cmim w=25.765u l=25.765u  ; unit
XCZ26 AZN VREF cap_cmim w=25.765u l=25.765u  ; unit
XCZ27 AZN VREF cap_cmim w=25.765u l=25.765u  ; unit
XCZ28 AZN VREF cap_cmim w=25.765u l=25.765u  ; unit
XCZ29 AZN VREF cap_cmim w=25.765u l=25.765u  ; unit
XCZ30 AZN VREF cap_cmim w=25.765u l=25.765u  ; unit
XCZ31 AZN VREF cap_cmim w=25.765u l=25.765u  ; unit
XCZ32 AZN VREF cap_cmim w=25.765u l=25.765u  ; unit
XCZ33 AZN VREF cap_cmim w=25.765u l=25.765u  ; unit
XCZ34 AZN VREF cap_cmim w=25.765u l=25.765u  ; unit
XCZ35 AZN VREF cap_cmim w=25.765u l=25.765u  ; unit
XCZ36 AZN VREF cap_cmim w=25.765u l=25.765u  ; unit
XCZ37 AZN VREF cap_cmim w=25.765u l=25.765u  ; unit
XCZ38 AZN VREF cap_cmim w=25.765u l=25.765u  ; unit
XCZ39 AZN VREF cap_cmim w=25.765u l=25.765u  ; unit
XCZ40 AZN VREF cap_cmim w=25.765u l=25.765u  ; unit
XCZ41 AZN VREF cap_cmim w=25.765u l=25.765u  ; unit
XCZ42 AZN VREF cap_cmim w=25.765u l=25.765u  ; unit
XCZ43 AZN VREF cap_cmim w=25.765u l=25.765u  ; unit
XCZ44 AZN VREF cap_cmim w=25.765u l=25.765u  ; unit
XCZ45 AZN VREF cap_cmim w=25.765u l=25.765u  ; unit
XCZ46 AZN VREF cap_cmim w=25.765u l=25.765u  ; unit
XCZ47 AZN VREF cap_cmim w=25.765u l=25.765u  ; unit
XCZ48 AZN VREF cap_cmim w=25.765u l=25.765u  ; unit

.ends fbi_capbank
