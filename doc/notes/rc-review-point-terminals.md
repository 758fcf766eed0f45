# Cell current with the core's wiring resistance extracted

The review's resistance run, repeated on the redrawn core (a scratch copy of signoff/pa_driver.toml with parasitics = "rc" on pa_core, dcpower and sparam at aa37764), gave 12.55 and 11.85 mA a cell at tt and 12.86 and 11.99 mA at ff_cold, against 14.0 and 14.6 mA with capacitance alone, while mu stayed at 1.0009 or more in every state. In that netlist each device terminal is one node, so the current of a 20 um rppd head or a 17.5 um CE emitter strip must run along the head's metal to reach it: the CE emitter of cell A sat 2.34 ohm from its resistor's terminal (Rw145), and CE2's ground sat 4.6 mV over CE1's at tt. The drawn contact bars and via rows run along the whole terminal, so that lateral run does not exist on silicon. With every link at the terminals of the cells' emitter resistors, the Qref resistors and the npn emitters divided by 100 in a copy of the same netlist (plain ngspice, tran to 250 ns at tt), the cells carry 13.82 and 13.66 mA and the Qref pairs 1.41 mA, so the drawn wiring itself costs 1.3 and 2.4 % of cell current, and the rest of the difference comes from the extraction's point terminals. layout/rules.py spreads each tap over its terminal and stands in for that run.
