* no rppd card
