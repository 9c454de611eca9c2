import re

# kit devices and their terminals
DEVICES = {
    'sg13_lv_nmos': ('d', 'g', 's', 'b'), 'sg13_lv_pmos': ('d', 'g', 's', 'b'),
    'sg13_hv_nmos': ('d', 'g', 's', 'b'), 'sg13_hv_pmos': ('d', 'g', 's', 'b'),
    'rppd': ('p', 'm', 'body'), 'cap_cmim': ('p', 'm'),
}
GROUND = {'0', 'gnd'}


class NetlistError(Exception):
    pass


def cards(text):
    """Lines with continuations joined and comments dropped, lower case."""
    out = []
    for raw in text.splitlines():
        line = raw.split('$', 1)[0].rstrip() if ' $' in raw else raw.rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith('*'):
            continue
        if stripped.startswith('+'):
            if not out:
                raise NetlistError('continuation line with nothing to continue')
            out[-1] += ' ' + stripped[1:].strip()
        else:
            out.append(stripped)
    return [line.lower() for line in out]


def parse(texts):
    """Subcircuits by name: (ports, elements) with elements as (name, nodes, model)."""
    subckts = {}
    current = None
    for text in texts:
        for line in cards(text):
            line = re.sub(r'\s*=\s*', '=', line)
            words = line.split()
            key = words[0]
            if key == '.subckt':
                if current:
                    raise NetlistError('nested subcircuit %s' % words[1])
                ports = [w for w in words[2:] if '=' not in w and w != 'params:']
                current = (words[1], ports, [])
            elif key.startswith('.ends'):
                if not current:
                    raise NetlistError('.ends without .subckt')
                subckts[current[0]] = (current[1], current[2])
                current = None
            elif key.startswith('.'):
                continue
            elif current:
                current[2].append(_element(line))
    if current:
        raise NetlistError('subcircuit %s has no .ends' % current[0])
    return subckts


def _element(line):
    words = re.sub(r'\s*=\s*', '=', line).split()
    name = words[0]
    plain = [w for w in words[1:] if '=' not in w]
    kind = name[0]
    if kind == 'x':
        if len(plain) < 2:
            raise NetlistError('instance %s has no subcircuit' % name)
        return name, plain[:-1], plain[-1]
    if kind in 'rclvie':
        count = 4 if kind == 'e' else 2
        return name, plain[:count], kind
    if kind in 'mn':
        return name, plain[:4], plain[4] if len(plain) > 4 else '?'
    if kind == 'a':
        nodes = [w.strip('[]') for w in plain[:-1]]
        return name, [n for n in nodes if n], plain[-1]
    raise NetlistError('element %s of an unknown kind' % name)


def flatten(subckts, top, instance, nets):
    """Leaf devices under one instance: (path, model, nets) with ngspice's flat node names."""
    if top not in subckts:
        raise NetlistError('no subcircuit %s' % top)
    ports, elements = subckts[top]
    if len(ports) != len(nets):
        raise NetlistError('%s has %d ports, given %d nets' % (top, len(ports), len(nets)))
    mapping = dict(zip(ports, nets))

    def net(name):
        if name in GROUND:
            return '0'
        return mapping.get(name, '%s.%s' % (instance, name))

    found = []
    for name, nodes, model in elements:
        path = '%s.%s' % (instance, name)
        local = [net(n) for n in nodes]
        if name[0] == 'x' and model not in DEVICES:
            found += flatten(subckts, model, path, local)
        else:
            found.append((path, model, local))
    return found
