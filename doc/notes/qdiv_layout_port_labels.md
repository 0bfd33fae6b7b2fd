# Port labels on the rails moved onto the contacts

The first sq_qdiv drawing put the VDD and VSS labels at the middle of their rails, which is
also where the row of mcons under each rail runs. Magic moved both labels from metal1 to the
contact layer (viali), so the ports were no longer labelled on metal. The labels now sit near
the rail edge, where only metal1 is drawn, and every port of the top cell is on metal1 or
metal2.
