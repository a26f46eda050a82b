# Row cell template

# Every row cell is drawn from these numbers, in um, so that it abuts
# sg13g2_stdcell cells in any order and flip. klayout/template.py checks each
# one against the kit's LEF and GDS.
namespace eval zi {
    # CoreSite
    variable row_height 3.78
    variable site_width 0.48

    # Metal1 rails, centred on y = 0 and y = row_height
    variable rail_width 0.44

    # Metal2 vertical tracks in x (PITCH and OFFSET of Metal2 in the tech LEF)
    variable pin_pitch 0.48
    variable pin_offset 0.0

    # Metal1 horizontal tracks in y (PITCH and OFFSET of Metal1 in the tech LEF)
    variable pin_pitch_y 0.42
    variable pin_offset_y 0.0

    # NWell over the PMOS half
    variable nwell_bottom 1.75
    variable nwell_top 4.17
    variable nwell_overhang 0.24

    # pSD over the VSS tap and over the PMOS half
    variable psd_tap_bottom -0.18
    variable psd_tap_top 0.18
    variable psd_pmos_bottom 1.76
    variable psd_pmos_top 3.6
    variable psd_overhang 0.07

    # Activ taps, y bottom and top
    variable tap_vss {-0.15 0.15}
    variable tap_vdd {3.63 3.93}

    # Tap contacts, one per site
    variable tap_cut 0.16
    variable tap_cut_pitch 0.48
    variable tap_cut_first 0.16

    # Every cell taps the substrate under VSS and the NWell under VDD along
    # its whole width, as the kit's cells do. A cell without its own taps
    # would rely on its neighbours, which a row of such cells does not have.
    variable tap_policy full_width
}
