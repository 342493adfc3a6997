# Node VDDD renamed by a parameter

ngspice matched a node called VDDD with the parameter vddd, ignoring case, and turned
the node into one called {vddd}. The bridge's VDDD pin is therefore not used inside
flash_logic_bridge; its output levels come from the parameter vddd.
