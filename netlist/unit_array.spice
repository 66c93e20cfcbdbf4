* unit_array: eight unit cells with their latch drivers

.subckt unit_array VBP VBPC ON0 ON1 ON2 ON3 ON4 ON5 ON6 ON7 TEST0 TEST1 TEST2 TEST3 TEST4 TEST5 TEST6 TEST7
+ PH1 DAC ATEST VDDA VDDD VSS

* LATCH DRIVERS
Xdrv0 ON0 PH1 GO0 GD0 VDDD VSS latch_driver
Xdrv1 ON1 PH1 GO1 GD1 VDDD VSS latch_driver
Xdrv2 ON2 PH1 GO2 GD2 VDDD VSS latch_driver
Xdrv3 ON3 PH1 GO3 GD3 VDDD VSS latch_driver
Xdrv4 ON4 PH1 GO4 GD4 VDDD VSS latch_driver
Xdrv5 ON5 PH1 GO5 GD5 VDDD VSS latch_driver
Xdrv6 ON6 PH1 GO6 GD6 VDDD VSS latch_driver
Xdrv7 ON7 PH1 GO7 GD7 VDDD VSS latch_driver

* TEST SELECT INVERTERS
Xinv0 TESTB0 TEST0 VDDD VSS sg13g2_inv_1
Xinv1 TESTB1 TEST1 VDDD VSS sg13g2_inv_1
Xinv2 TESTB2 TEST2 VDDD VSS sg13g2_inv_1
Xinv3 TESTB3 TEST3 VDDD VSS sg13g2_inv_1
Xinv4 TESTB4 TEST4 VDDD VSS sg13g2_inv_1
Xinv5 TESTB5 TEST5 VDDD VSS sg13g2_inv_1
Xinv6 TESTB6 TEST6 VDDD VSS sg13g2_inv_1
Xinv7 TESTB7 TEST7 VDDD VSS sg13g2_inv_1

* UNIT CELLS
Xunit0 VBP VBPC GO0 GD0 TEST0 TESTB0 DAC ATEST COM0 VDDA VSS unit_cell
Xunit1 VBP VBPC GO1 GD1 TEST1 TESTB1 DAC ATEST COM1 VDDA VSS unit_cell
Xunit2 VBP VBPC GO2 GD2 TEST2 TESTB2 DAC ATEST COM2 VDDA VSS unit_cell
Xunit3 VBP VBPC GO3 GD3 TEST3 TESTB3 DAC ATEST COM3 VDDA VSS unit_cell
Xunit4 VBP VBPC GO4 GD4 TEST4 TESTB4 DAC ATEST COM4 VDDA VSS unit_cell
Xunit5 VBP VBPC GO5 GD5 TEST5 TESTB5 DAC ATEST COM5 VDDA VSS unit_cell
Xunit6 VBP VBPC GO6 GD6 TEST6 TESTB6 DAC ATEST COM6 VDDA VSS unit_cell
Xunit7 VBP VBPC GO7 GD7 TEST7 TESTB7 DAC ATEST COM7 VDDA VSS unit_cell
.ends

