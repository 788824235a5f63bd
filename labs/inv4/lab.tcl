# Lab inv4: a fingered inverter, 4 fingers per device with shared diffusion.
set lab {
    title      "Inverter hu_inv_4: 4 fingers per device on the 2.38 um template"
    cell       hu_inv_4
    cells      {hu_inv_4}
    neighbours {hu_inv_1}
    arc        {A Y}
}
