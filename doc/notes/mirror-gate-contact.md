# Enable switch gate left without a contact

The first bias_mirror extraction (block-level `signoff extract`, branch cells, up to 9836795) found xs2's gate on a net of its own, so en reached only xs1. The poly bar that the wiring helper draws over the fingers was as wide as the single 0.13 um finger of xs2, which left no room for a contact. The bar is now at least 0.4 um wide over any device, so a single finger gets one contact.
