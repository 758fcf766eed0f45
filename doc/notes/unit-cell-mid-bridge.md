# Unit cell columns drawn without a shared mid

The first drawn unit_cell failed LVS in a block-level `signoff extract` run (scratch configuration under build/, branch cells, up to 9836795): each column's CE collector and CB emitter formed a net of its own, where the schematic has one mid node for both pairs. The two columns had been drawn as copies, each with its own Metal3 sheet from the CE collector to the CB emitter. A Metal3 bridge between the two sheets now joins them, and the block matches its schematic.
