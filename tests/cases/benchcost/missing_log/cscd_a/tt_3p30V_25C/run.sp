* the deck without its log
