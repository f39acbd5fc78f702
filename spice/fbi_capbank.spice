* fbi_capbank: integration and auto-zero capacitors
.subckt fbi_capbank COL OUT CB AZN VREF

* Top plates go on the summing nodes and the store, bottom plates on OUT and VREF. The bottom plate has
* the larger parasitic to the substrate, and the driven nodes absorb it without adding to C_p or picking
* up substrate noise.

* C_A, 4 pF, top plate on COL
XCA1 COL OUT cap_cmim w=25.765u l=25.765u  ; 1.00 pF unit at 1.5 fF/um2 and 40 aF/um
XCA2 COL OUT cap_cmim w=25.765u l=25.765u  ; unit
XCA3 COL OUT cap_cmim w=25.765u l=25.765u  ; unit
XCA4 COL OUT cap_cmim w=25.765u l=25.765u  ; unit

* C_B, 8 pF, top plate on CB
XCB1 CB OUT cap_cmim w=25.765u l=25.765u  ; unit
XCB2 CB OUT cap_cmim w=25.765u l=25.765u  ; unit
XCB3 CB OUT cap_cmim w=25.765u l=25.765u  ; unit
XCB4 CB OUT cap_cmim w=25.765u l=25.765u  ; unit
XCB5 CB OUT cap_cmim w=25.765u l=25.765u  ; unit
XCB6 CB OUT cap_cmim w=25.765u l=25.765u  ; unit
XCB7 CB OUT cap_cmim w=25.765u l=25.765u  ; unit
XCB8 CB OUT cap_cmim w=25.765u l=25.765u  ; unit

* C_az, 48 pF, top plate on AZN
* With N it sets the auto-zero loop's bandwidth, and so how much OTA flicker the store keeps. The twelve
* units take about 32,000 um2.
XCZ1 AZN VREF cap_cmim w=51.585u l=51.585u  ; 4.00 pF unit
XCZ2 AZN VREF cap_cmim w=51.585u l=51.585u  ; unit
XCZ3 AZN VREF cap_cmim w=51.585u l=51.585u  ; unit
XCZ4 AZN VREF cap_cmim w=51.585u l=51.585u  ; unit
XCZ5 AZN VREF cap_cmim w=51.585u l=51.585u  ; unit
XCZ6 AZN VREF cap_cmim w=51.585u l=51.585u  ; unit
XCZ7 AZN VREF cap_cmim w=51.585u l=51.585u  ; unit
XCZ8 AZN VREF cap_cmim w=51.585u l=51.585u  ; unit
XCZ9 AZN VREF cap_cmim w=51.585u l=51.585u  ; unit
XCZ10 AZN VREF cap_cmim w=51.585u l=51.585u  ; unit
XCZ11 AZN VREF cap_cmim w=51.585u l=51.585u  ; unit
XCZ12 AZN VREF cap_cmim w=51.585u l=51.585u  ; unit

.ends fbi_capbank
