# Lab inv2: a fingered inverter, 2 fingers per device with shared diffusion.
set lab {
    title      "Inverter hu_inv_2: 2 fingers per device on the 2.38 um template"
    cell       hu_inv_2
    cells      {hu_inv_2}
    neighbours {hu_inv_1}
    arc        {A Y}
}
