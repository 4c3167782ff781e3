
# CACE Summary for ldo_pass

**netlist source**: schematic

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| Dropout              | ngspice              | vdo                  |               ​ |          ​ |            ​ |          ​ |       0.15 V |    0.050 V |   Pass ✅    |
| Off current          | ngspice              | ioff                 |               ​ |          ​ |            ​ |          ​ |      4e-05 A |    0.000 A |   Pass ✅    |


## Plots
<!-- igalo-digest inputs=ddcaab70fd97 body=0f00cd028a49 -->
