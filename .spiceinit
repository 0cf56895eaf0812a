* ngspice setup for the decks run outside signoff, with the kit's HSPICE compatibility mode that signoff's own runs use
set ngbehavior=hsa
set num_threads=1
