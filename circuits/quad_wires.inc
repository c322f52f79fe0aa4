* Quad estimated wire loads

* Placed inside the quad's subcircuit only for schematic simulation, because the drawn
* cell's schematic must hold no ideal element for LVS.
XCw1 GA VSS cparasitic c=3f
XCw2 GB VSS cparasitic c=3f
XCw3 T1 VSS cparasitic c=2f
XCw4 T2 VSS cparasitic c=2f
XCw5 NT VSS cparasitic c=3f
XCw6 DOUT VSS cparasitic c=3f
XCw7 R1 VSS cparasitic c=2f
XCw8 R2 VSS cparasitic c=2f
