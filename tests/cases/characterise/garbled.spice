garbled  netlist without a subckt
