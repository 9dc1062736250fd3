# LVS compares the length of series resistors

A resistor drawn at another length than its schematic was expected to pass LVS, since resistor
bodies were taken as not compared. The X resistor's eight rsil pieces drawn at 21 µm against
26.08 µm in the schematic failed the match instead: `signoff extract` reported rsil W=0.5
L=208.64 in the schematic against L=168 in the layout, the pieces merged in series on both
sides. A slip in a resistor's length is therefore caught by LVS once the block is drawn.

The planted circuit slips in drawn blocks (the X resistor ten times too short and the start-up
device's gate tied low) are written into the schematic and the layout alike, as a designer who
sized the device wrongly would. LVS then matches, and the figure that the slip moves must catch
it.
