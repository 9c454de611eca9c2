import numpy


class RawError(Exception):
    pass


def read(path):
    """Vectors of an ngspice raw file of one real transient plot, by lower-case name."""
    with open(path, 'rb') as handle:
        blob = handle.read()
    header = {}
    names = []
    position = 0
    while True:
        end = blob.find(b'\n', position)
        if end < 0:
            raise RawError('%s: no data section' % path)
        line = blob[position:end].decode('ascii', 'replace')
        position = end + 1
        key, _, value = line.partition(':')
        key = key.strip().lower()
        if key == 'variables':
            count = int(header.get('no. variables', 0))
            if not count:
                raise RawError('%s: variables before their count' % path)
            for _ in range(count):
                end = blob.find(b'\n', position)
                words = blob[position:end].decode('ascii', 'replace').split()
                position = end + 1
                if len(words) < 3:
                    raise RawError('%s: bad variable line %r' % (path, words))
                names.append(words[1].lower())
            continue
        if key in ('binary', 'values'):
            kind = key
            break
        header[key] = value.strip()
    if 'complex' in header.get('flags', '').lower():
        raise RawError('%s: complex data, expected a transient' % path)
    points = int(header.get('no. points', -1))
    if points < 2 or not names:
        raise RawError('%s: %d points of %d variables' % (path, points, len(names)))
    if kind == 'binary':
        count = min(points * len(names), (len(blob) - position) // 8)
        data = numpy.frombuffer(blob, dtype='<f8', count=count, offset=position)
    else:
        numbers = blob[position:].decode('ascii', 'replace').split()
        try:
            values = [float(word) for i, word in enumerate(numbers) if i % (len(names) + 1)]
        except ValueError as error:
            raise RawError('%s: %s' % (path, error))
        data = numpy.array(values)
    if data.size != points * len(names):
        raise RawError('%s: %d values for %d points of %d variables' % (path, data.size, points, len(names)))
    table = data.reshape(points, len(names))
    vectors = {name: table[:, i] for i, name in enumerate(names)}
    time = vectors.get('time')
    if time is None or numpy.any(numpy.diff(time) < 0):
        raise RawError('%s: no rising time axis' % path)
    return vectors
