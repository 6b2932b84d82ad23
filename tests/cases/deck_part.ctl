* deck_part.ctl  control lines spliced into the deck
op
