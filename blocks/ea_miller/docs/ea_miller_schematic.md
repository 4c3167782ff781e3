
# CACE Summary for ea_miller

**netlist source**: schematic

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| Unity-gain frequency | ngspice              | ugf                  |    1000000.0 Hz | 4926910.000 Hz |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| Phase margin         | ngspice              | pm                   |          50.0 ° |   54.541 ° |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| Current from VIN less the load | ngspice              | iq                   |               ​ |          ​ |            ​ |          ​ |     0.0002 A |    0.000 A |   Pass ✅    |
| VOUT                 | ngspice              | vout                 |         1.164 V |    1.200 V |            ​ |          ​ |      1.236 V |    1.200 V |   Pass ✅    |


## Plots
<!-- igalo-digest inputs=a148e73f3a55 body=0e22caf99b47 -->
