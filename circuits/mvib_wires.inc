* Multivibrator estimated wire loads

* The drawn cell's schematic must hold no ideal element for LVS, so its estimated wire
* loads stay here and are placed inside the subcircuit only for schematic simulation.

* coupling bottom plates, 2% of the plate
XCpX1 XL VSS cparasitic c=75f
XCpX2 XR VSS cparasitic c=75f

* wiring
XCw1 TOP VSS cparasitic c=3f
XCw2 D1 VSS cparasitic c=4f
XCw3 D2 VSS cparasitic c=4f
XCw4 VL VSS cparasitic c=7f
XCw5 VR VSS cparasitic c=7f
XCw6 G3 VSS cparasitic c=2f
XCw7 G4 VSS cparasitic c=2f
XCw8 VS VSS cparasitic c=2f
XCw9 XL VSS cparasitic c=4f
XCw10 XR VSS cparasitic c=4f
XCw11 VCTL VSS cparasitic c=4f
XCw12 NB VSS cparasitic c=2f
XCw13 ENB VSS cparasitic c=2f
XCw14 EN VSS cparasitic c=2f
XCw15 SL VSS cparasitic c=1f
XCw16 SR VSS cparasitic c=1f
