# Output forms found in the kit's decks, for the deck scanner

  cnt_a_value = drc_rules['Cnt_a'].to_f
  cnt_a_l.output('Cnt.a', "5.14. Cnt.a : Min. and max. Cont width: #{cnt_a_value} µm")

    nw_b_l.output('NW.b',
                  "5.1.NW.b : Min. NWell space or notch (same net). is #{nw_b_value} um")

end.().output("Cnt.f", "Min. Cont on Activ space to GatPoly = 0.11")

    [ Activ.ext_enclosed(GP_Nsram, 0.18.um),
      GatPoly.inside(Activ)
    ].each { |result| result.output(
      "Gat.c", "Min. GatPoly extension over Activ (end cap) = 0.18") }

end.().output("Cnt.g", 'Cont must be within Activ or GatPoly')

  # old_l.output('Cnt.b', "commented out")
=begin
end.().output("M1.a", "inside a block comment = 0.16")
=end
