* loadmodel full tree: the cell drives every resistor and capacitor of the net
* and a transistor-level receiver at each load pin. Its driver, sense source
* and measurements are those of the Ceff deck. The trace points replace each
* receiver by its written capacitance at the pin's slew (linear_receiver).
*@ resistor
r{{name}} {{from}} {{to}} {{value}}
*@ capacitor
c{{name}} {{node}} 0 {{value}}
*@ receiver
x{{name}} {{nodes}} {{cell}}
*@ linear_receiver
c{{name}} {{node}} 0 {{value}}
