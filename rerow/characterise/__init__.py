"""rerow's own characteriser: ngspice decks on the extracted cells and one Liberty file per corner."""
