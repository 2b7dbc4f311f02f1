// cavern-vref: VREF against temperature and trim code
module x;
