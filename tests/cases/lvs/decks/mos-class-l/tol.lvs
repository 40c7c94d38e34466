# A deliberate test bug: a MOS device class whose L may differ by one grid step (5 nm).
class LooseMos < RBA::DeviceClassMOS4Transistor
  def initialize
    super
    self.equal_parameters = RBA::EqualDeviceParameters::new(RBA::DeviceClassMOS4Transistor::PARAM_L, 0.005, 0.0)
  end
end
