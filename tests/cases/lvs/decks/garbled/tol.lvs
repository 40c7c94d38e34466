# A deliberate test bug: a tolerance statement cut short, which the reader must refuse.
    equal = RBA::EqualDeviceParameters::new(parameter_id('W'),
